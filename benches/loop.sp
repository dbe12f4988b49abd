* loop: TIA loop gain by Tian's method, in the whole receiver
* The loop is opened inside rx_top where the follower's output (tia_core
* OUT, TIA_OUT) meets the feedback network (tia_core FB): rx_top's VLOOP
* (0 V, in series) and ILOOP (0 A into TIA_OUT) get AC here, in two AC runs,
* so the loop carries every load that the receiver gives it: the line, the
* reference low-pass, the ctle and post-amp, the offset DAC at mid-code
* behind its level shifters (on OUTP/OUTN and on VBN, which tia_core's
* tail shares), the comparator and the wire estimates. RATE low.
* The deck writes T to loop.dat; scripts/loop_pm.py prints pm_deg, the
* smallest 180 - |phase(T)| over every unity crossing of |T| (the line's
* resonance lifts |T| above unity again near 8 GHz). The sweep starts at
* 100 MHz: below it the receiver's bias paths turn T's phase through one or
* two whole turns at |T| of 9.7 dB or more (no unity crossing), and from
* 100 MHz T is the TIA's negative-feedback gain (design notes, TIA loop
* with the receiver's loads).
.include spice/rx_top.spice
.include benches/common_rx.inc
.include benches/guess_xrx.inc
ipd vpd pad dc 25u
* CMP drives one logic input: 5 fF of gate and wire, as in the ac deck
ccmp cmp 0 5f
xrx pad outp outn cmp vddl 0 0 0 0 0 0 iref vdd vddl 0 rx_top
* the noise deck's solver settings (its note)
.option pivrel=1e-2 noopiter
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
