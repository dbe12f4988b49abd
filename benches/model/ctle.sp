* model bench, block 3: the ctle into the post-amplifier, at the mean photocurrent
* Written into $SIGNOFF_DIR by scripts/model_bench.py (@...@ fields).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/supplies.inc

* inputs at REF and SIG's levels behind 100 ohm a side
vd vd 0 dc 0 ac 1
ep sp 0 vp0 0 1
vp0 vp0 0 dc @VREF@
ep2 spp sp vd 0 0.5
en sn 0 vn0 0 1
vn0 vn0 0 dc @VSIG@
en2 snn sn vd 0 -0.5
rsp spp inp 100
rsn snn inn 100

vrate rate 0 dc 0
xrate rate pk pkb vddl vdd 0 lvl_shift
xbias iref vbn vbp vbcas vbcas2 vdd 0 bias_tree
xctle inp inn ctp ctn pk pkb vdd 0 vbn vbcas2 ctle
xpa ctp ctn outp outn vdd 0 vbn vbcas2 postamp
xw_ctp ctp 0 cparasitic c=10f
xw_ctn ctn 0 cparasitic c=10f
xw_outp outp 0 cparasitic c=20f
xw_outn outn 0 cparasitic c=20f
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.05} v(vbcas)=1.7 v(vbcas2)={vdd-0.47}
+ v(ctp)=@VREF@ v(ctn)=@VSIG@ v(xpa.t)=0.28

.control
op
print v(ctp) v(ctn) > ctle_op.txt
ac dec 50 1e6 1e11
let g = (v(ctp)-v(ctn))/(v(inp)-v(inn))
wrdata ctle_ac.txt real(g) imag(g)

* RATE high
alter vrate dc=@VDDL@
op
ac dec 50 1e6 1e11
let g = (v(ctp)-v(ctn))/(v(inp)-v(inn))
wrdata ctle25_ac.txt real(g) imag(g)
echo "ctle_deck_done = 1"
.endc
.end
