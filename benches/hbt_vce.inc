* Collector and emitter of every HBT of the receiver, for vce_max_v: control
* lines, included twice by each eye deck inside .control. With hbt_pass = 0
* (before the transient) it saves the nodes; with hbt_pass = 1 (after it)
* it raises hbt_vce_max to the largest VCE over the run, and gives the
* postamp's lowest tail node and pair VCB (DR23). A new cell's HBTs are
* added here and nowhere else (design review DR21).
if hbt_pass eq 0
  save v(xrx.xtia.c1) v(xrx.xtia.x) v(xrx.xtia.c2) v(xrx.tia_out)
  save v(xrx.xpa.cp) v(xrx.xpa.cn) v(xrx.xpa.t) v(outp) v(outn) v(vdd)
  save v(xrx.xbias.nq2) v(xrx.xbias.nq1)
  save v(xrx.ctp) v(xrx.ctn) v(xrx.xctle.ep) v(xrx.xctle.en) v(xrx.xctle.pg) v(xrx.xctle.pd) v(xrx.xctle.ee)
  save v(xrx.xcmp.o1p) v(xrx.xcmp.o1n) v(xrx.xcmp.e1) v(xrx.xcmp.o2p) v(xrx.xcmp.o2n)
  save v(xrx.xcmp.e2) v(xrx.xcmp.o3p) v(xrx.xcmp.o3n) v(xrx.xcmp.e3) v(xrx.xcmp.ep) v(xrx.xcmp.en)
else
  let hbt_vce_max = 0
  * tia_core: Q1, its cascode Q1c, the follower Q2
  let vce = vecmax(v(xrx.xtia.c1))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.xtia.x) - v(xrx.xtia.c1))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.xtia.c2) - v(xrx.tia_out))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  * postamp: pair and cascodes
  let vce = vecmax(v(xrx.xpa.cp) - v(xrx.xpa.t))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.xpa.cn) - v(xrx.xpa.t))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(outn) - v(xrx.xpa.cp))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(outp) - v(xrx.xpa.cn))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  * postamp's input window: its tail node and its pair's collector-base voltage
  let pa_tail_min = vecmin(v(xrx.xpa.t))
  let pa_vcb_min = vecmin(v(xrx.xpa.cp) - v(xrx.ctp))
  let vcb = vecmin(v(xrx.xpa.cn) - v(xrx.ctn))
  let pa_vcb_min = pa_vcb_min + (vcb - pa_vcb_min)*(vcb lt pa_vcb_min)
  * ctle: the pair (QP on CTN, QN on CTP) and the common-mode loop's pair
  let vce = vecmax(v(xrx.ctn) - v(xrx.xctle.ep))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.ctp) - v(xrx.xctle.en))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.xctle.pg) - v(xrx.xctle.ee))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.xctle.pd) - v(xrx.xctle.ee))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  * bias_tree: the VBCAS stack
  let vce = vecmax(v(xrx.xbias.nq2) - v(xrx.xbias.nq1))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.xbias.nq1))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  * comparator: input pair, gain stages, emitter followers
  let vce = vecmax(v(xrx.xcmp.o1p) - v(xrx.xcmp.e1))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.xcmp.o1n) - v(xrx.xcmp.e1))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.xcmp.o2p) - v(xrx.xcmp.e2))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.xcmp.o2n) - v(xrx.xcmp.e2))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.xcmp.o3p) - v(xrx.xcmp.e3))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(xrx.xcmp.o3n) - v(xrx.xcmp.e3))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(vdd) - v(xrx.xcmp.ep))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
  let vce = vecmax(v(vdd) - v(xrx.xcmp.en))
  let hbt_vce_max = hbt_vce_max + (vce - hbt_vce_max)*(vce gt hbt_vce_max)
end
