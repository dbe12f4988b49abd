* model bench, the whole receiver: Zt at 100 MHz (the ac deck's method)
* Written into $SIGNOFF_DIR by scripts/model_bench.py (@...@ fields).
* The receiver as the ac deck simulates it (rx_top, common_rx.inc, the
* starting guesses of guess_xrx.inc, the DAC at mid-code, CMP into 5 fF),
* at the operating point that the model's blocks are simulated at, @IDC@ A:
* Zt = |V(OUTP)-V(OUTN)| / I_pd, 1 A AC at the pad.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rx_top.spice
.include @ROOT@/benches/common_rx.inc
.include @ROOT@/benches/guess_xrx.inc
ipd vpd pad dc @IDC@ ac 1
ccmp cmp 0 5f
xrx pad outp outn cmp vddl 0 0 0 0 0 0 iref vdd vddl 0 rx_top
* Sparse with the noise deck's settings (benches/noise.sp, its note)
.option pivrel=5e-3 noopiter
.control
op
ac lin 1 1e8 1e8
let zr = v(outp)-v(outn)
wrdata rx_ac.txt real(zr) imag(zr)
echo "rx_deck_done = 1"
.endc
.end
