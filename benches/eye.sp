* eye: the whole receiver at 10 Gb/s, PRBS7, 0/50 uA with 25 ps edges
* Operating point at the 25 uA mean, then 3 periods of PRBS7 from the seeded
* PWL of build/stim/prbs7.inc (scripts/prbs7.py). The deck writes
* V(OUTP)-V(OUTN) to eye.dat; scripts/eye.py prints eye_mv and bit_errors
* over the last 2 periods at the best phase. The deck prints power_mw (mean
* power of both supplies over the run) and vce_max_v (largest VCE of any HBT
* over the run) (the architecture, Measurements).
.include spice/rx_top.spice
.include build/stim/prbs7.inc
.include benches/common_rx.inc
.include benches/guess_xrx.inc
* photodiode current: the PRBS7 PWL from VPD into the pad (anode)
xpd vpd pad pd_prbs7
* CMP drives one logic input: 5 fF of gate and wire
ccmp cmp 0 5f
* DAC code 100000 (mid-scale) at VDDL levels
xrx pad outp outn cmp vddl 0 0 0 0 0 0 iref vdd vddl 0 rx_top
.option method=gear reltol=1e-4
.control
save v(outp) v(outn) vdd#branch vddl#branch v(vdd) v(vddl)
+ v(xrx.xtia.c1) v(xrx.xtia.x) v(xrx.xtia.c2) v(xrx.tia_out)
+ v(xrx.xpa.cp) v(xrx.xpa.cn) v(xrx.xpa.t)
+ v(xrx.xbias.nq2) v(xrx.xbias.nq1)
+ v(xrx.xcmp.o1p) v(xrx.xcmp.o1n) v(xrx.xcmp.e1) v(xrx.xcmp.o2p) v(xrx.xcmp.o2n)
+ v(xrx.xcmp.e2) v(xrx.xcmp.o3p) v(xrx.xcmp.o3n) v(xrx.xcmp.e3) v(xrx.xcmp.ep) v(xrx.xcmp.en)
* at most 1 ps a step (25 ps edges): 2 ps moved eye_mv by 1.5 mV at tt
* (design notes, CI time)
tran 0.5p 39n 0 1p
let vd = v(outp)-v(outn)
wrdata eye.dat vd
let p = -(v(vdd)*vdd#branch + v(vddl)*vddl#branch)
meas tran pavg avg p from=0 to=38.6n
let pmw = pavg*1e3
echo "power_mw = $&pmw"
* collector-emitter voltage of every HBT, largest over the run
let m = 0
let vce = vecmax(v(xrx.xtia.c1))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(xrx.xtia.x) - v(xrx.xtia.c1))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(xrx.xtia.c2) - v(xrx.tia_out))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(xrx.xpa.cp) - v(xrx.xpa.t))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(xrx.xpa.cn) - v(xrx.xpa.t))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(outn) - v(xrx.xpa.cp))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(outp) - v(xrx.xpa.cn))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(xrx.xbias.nq2) - v(xrx.xbias.nq1))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(xrx.xbias.nq1))
let m = m + (vce - m)*(vce gt m)
* comparator: input pair, gain stages, emitter followers
let vce = vecmax(v(xrx.xcmp.o1p) - v(xrx.xcmp.e1))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(xrx.xcmp.o1n) - v(xrx.xcmp.e1))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(xrx.xcmp.o2p) - v(xrx.xcmp.e2))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(xrx.xcmp.o2n) - v(xrx.xcmp.e2))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(xrx.xcmp.o3p) - v(xrx.xcmp.e3))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(xrx.xcmp.o3n) - v(xrx.xcmp.e3))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(vdd) - v(xrx.xcmp.ep))
let m = m + (vce - m)*(vce gt m)
let vce = vecmax(v(vdd) - v(xrx.xcmp.en))
let m = m + (vce - m)*(vce gt m)
echo "vce_max_v = $&m"
.endc
.end
