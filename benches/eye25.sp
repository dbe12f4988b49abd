* eye25: the whole receiver at 25 Gb/s (RATE high), PRBS7, 0/50 uA with 10 ps edges
* Operating point at the 25 uA mean, then 2 periods of PRBS7 from the seeded
* PWL of build/stim/prbs7_25g.inc (scripts/prbs7.py), the first a warm-up.
* The deck writes V(OUTP)-V(OUTN) to eye25.dat; scripts/eye.py --rate 25
* prints eye_mv and bit_errors over the second period at the best phase.
* The deck prints power_mw (mean power of both supplies over the run) and
* vce_max_v (largest VCE of any HBT over the run, from benches/hbt_vce.inc).
.include spice/rx_top.spice
.include build/stim/prbs7_25g.inc
.include benches/common_rx.inc
.include benches/guess_xrx.inc
* RATE-high states of the seventh level shifter and the ctle's switch nodes:
* with gear and reltol 1e-4 the operating point at tt failed without them
.nodeset v(xrx.xls6.ab)=0 v(xrx.xls6.l)={vdd} v(xrx.xls6.lb)=0
+ v(xrx.xctle.sa)=0 v(xrx.xctle.sb)=0
* photodiode current: the PRBS7 PWL from VPD into the pad (anode)
xpd vpd pad pd_prbs7
* CMP drives one logic input: 5 fF of gate and wire
ccmp cmp 0 5f
* DAC code 100000 (mid-scale) at VDDL levels; RATE high (25 Gb/s)
xrx pad outp outn cmp vddl 0 0 0 0 0 vddl iref vdd vddl 0 rx_top
* KLU as the linear solver, as the 10 Gb/s eye deck (design notes, CI time
* with the 25 Gb/s mode)
.option method=gear reltol=1e-4 klu
.control
save v(outp) v(outn) vdd#branch vddl#branch v(vdd) v(vddl)
let hbt_pass = 0
.include benches/hbt_vce.inc
* at most 1 ps a step (10 ps edges): 2 ps moved eye_mv by 4.0 mV at tt
* and 4.3 mV at slow_hot, 1 ps by 0.9 mV at tt against 0.5 ps (design
* notes, CI within its bound; 25 Gb/s benches, eye records and CI time)
tran 0.5p $&prbs7_tstop 0 1p
let vd = v(outp)-v(outn)
wrdata eye25.dat vd
let p = -(v(vdd)*vdd#branch + v(vddl)*vddl#branch)
meas tran pavg avg p from=0 to=$&prbs7_tstop
let pmw = pavg*1e3
echo "power_mw = $&pmw"
let hbt_pass = 1
.include benches/hbt_vce.inc
echo "vce_max_v = $&hbt_vce_max"
echo "pa_tail_min_v = $&pa_tail_min"
echo "pa_vcb_min_v = $&pa_vcb_min"
.endc
.end
