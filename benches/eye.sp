* eye: the whole receiver at 10 Gb/s, PRBS7, 0/50 uA with 25 ps edges
* Operating point at the 25 uA mean, then 2 periods of PRBS7 from the seeded
* PWL of build/stim/prbs7_10g.inc (scripts/prbs7.py), the first a warm-up.
* The deck writes V(OUTP)-V(OUTN) to eye.dat; scripts/eye.py prints eye_mv
* and bit_errors over the second period at the best phase. The deck prints
* power_mw (mean power of both supplies over the run) and vce_max_v
* (largest VCE of any HBT over the run, from benches/hbt_vce.inc).
.include spice/rx_top.spice
.include build/stim/prbs7_10g.inc
.include benches/common_rx.inc
.include benches/guess_xrx.inc
* photodiode current: the PRBS7 PWL from VPD into the pad (anode)
xpd vpd pad pd_prbs7
* CMP drives one logic input: 5 fF of gate and wire
ccmp cmp 0 5f
* DAC code 100000 (mid-scale) at VDDL levels; RATE low (10 Gb/s)
xrx pad outp outn cmp vddl 0 0 0 0 0 0 iref vdd vddl 0 rx_top
* KLU as the linear solver: the same figures as ngspice's default (Sparse)
* in less than half the time (scratch copies of this deck's tt and slow_hot
* runs: eye_mv 197.376 and 164.747, power_mw and vce_max_v the same to the
* printed digits; 496 s against 1145 s and 456 s against 1265 s; design
* notes, CI time with the 25 Gb/s mode)
.option method=gear reltol=1e-4 klu
.control
save v(outp) v(outn) vdd#branch vddl#branch v(vdd) v(vddl)
let hbt_pass = 0
.include benches/hbt_vce.inc
* at most 2 ps a step: against 1 ps, eye_mv moved by 0.03 mV at tt and
* 0.05 mV at slow_hot, power_mw and vce_max_v not at all, in 55% of the
* iterations; 5 ps moved vce_max_v (design notes, CI within its bound)
tran 0.5p $&prbs7_tstop 0 2p
let vd = v(outp)-v(outn)
wrdata eye.dat vd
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
