* loop: TIA loop gain by Tian's method, in the whole receiver
* The loop is opened inside rx_top (VLOOP and ILOOP at the OUT-FB join) so
* that it carries the receiver's own loads. The DAC's sinks sit on VBN,
* which the TIA's tail shares, and a deck without the DAC, the comparator
* and the wire estimates read 1.6 deg high at slow_rcbcs_hot.
* The sweep starts at 100 MHz because below it the bias paths turn T's
* phase by whole turns at |T| of 9.7 dB or more, with no unity crossing.
.include spice/rx_top.spice
.include benches/common_rx.inc
.include benches/guess_xrx.inc
ipd vpd pad dc 25u
* CMP load, as in the ac deck
ccmp cmp 0 5f
xrx pad outp outn cmp vddl 0 0 0 0 0 0 iref vdd vddl 0 rx_top
* the ac deck's solver settings (its note): with the noise deck's 5e-3 the
* operating point was lost at the crossings fast_rcwcs_cold and
* fast_rcwcs_hot, with 1e-2 at tt (design notes, Layout)
.option pivrel=2e-2 noopiter
.control
op
alter @v.xrx.vloop[acmag]=1
ac dec 100 1e8 1e11
alter @i.xrx.iloop[acmag]=1
alter @v.xrx.vloop[acmag]=0
ac dec 100 1e8 1e11
let v1 = ac1.v(xrx.tia_out)
let i1 = ac1.v.xrx.vloop#branch
let v2 = ac2.v(xrx.tia_out)
let i2 = ac2.v.xrx.vloop#branch
let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let tmag = mag(t)
* loop gain at 100 MHz, the sweep's first point
let t100 = db(tmag)[0]
wrdata loop.dat t
echo "t100_db = $&t100"
.endc
.end
