* tia_core alone: transimpedance at 100 MHz from a stand-in 50 ohm source.
* The core with OUT and FB joined (as in rx_top), biased by bias_tree from
* the 100 uA bench reference, OUT loaded as in rx_top: ref_lpf, the ctle
* (RATE low) into the post-amp with its 100 ohm differential load, and
* 10 fF of wire.
* The source stands in for the ESD line: 50 ohm, AC-coupled through 1 nF so
* that the core keeps its own operating point. zt = |V(OUT) / I(IN)|.
.include build/netlists/bias_tree.spice
.include build/netlists/ref_lpf.spice
.include build/netlists/ctle.spice
.include build/netlists/postamp.spice
vdd vdd 0 {vdd}
iref vdd iref dc 100u
rref vdd iref 10meg
xbias iref vbn vbp vbcas vbcas2 vdd 0 bias_tree
vs src 0 dc 0 ac 1
rs src a 50
cb a in 1n
xtia in out out vdd 0 vbcas vbn vbp tia_core
xw out 0 cparasitic c=10f
xlpf out ref sig 0 ref_lpf
xctle ref sig ctp ctn 0 vdd vdd 0 vbn vbcas2 ctle
xpa ctp ctn outp outn vdd 0 vbn vbcas2 postamp
rload outp outn 100
* Starting guess for the operating point on this deck's own nets, as in the
* receiver's decks (benches/common_rx.inc, spice/rx_top.spice)
.nodeset v(iref)=1 v(vbn)=0.93 v(vbp)={vdd-1.05} v(vbcas)=1.7
+ v(vbcas2)={vdd-0.47} v(in)=0.82 v(out)=1.13 v(ref)=1.13 v(sig)=1.13
+ v(ctp)=1.13 v(ctn)=1.13
+ v(outp)={vdd-0.35} v(outn)={vdd-0.35}
.control
op
ac dec 20 1e7 1e9
let iin = (v(src) - v(a)) / 50
let zt = db(v(out) / iin)
meas ac zt100 find zt at=1e8
echo "zt_dbohm = $&zt100"
.endc
.end
