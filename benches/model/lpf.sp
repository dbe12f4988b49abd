* model bench, block 2: ref_lpf loaded by the post-amplifier, at the mean photocurrent
* Written into $SIGNOFF_DIR by scripts/model_bench.py (@...@ fields).
* IN is driven at the TIA's output level (@VTOUT@ V, the tia deck's
* operating point) by the TIA's follower stand-in, a source with 10 ohm
* (the order of the follower's closed-loop output resistance, against
* ref_lpf's kilohms); REF and SIG drive the post-amplifier as in rx_top,
* biased by bias_tree from the 100 uA reference, into its 100 ohm load.
* AC: V(SIG)/V(IN) and V(REF)/V(IN), 1 kHz to 10 GHz.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/supplies.inc
vin vs 0 dc @VTOUT@ ac 1
rsrc vs in 10
xbias iref vbn vbp vbcas vbcas2 vdd 0 bias_tree
xlpf in ref sig 0 ref_lpf
xrate 0 pk pkb vddl vdd 0 lvl_shift
xctle ref sig ctp ctn pk pkb vdd 0 vbn vbcas2 ctle
xpa ctp ctn outp outn vdd 0 vbn vbcas2 postamp
xw_tout in 0 cparasitic c=10f
xw_ref ref 0 cparasitic c=5f
xw_sig sig 0 cparasitic c=5f
xw_ctp ctp 0 cparasitic c=10f
xw_ctn ctn 0 cparasitic c=10f
xw_outp outp 0 cparasitic c=20f
xw_outn outn 0 cparasitic c=20f
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.05} v(vbcas)=1.7 v(vbcas2)={vdd-0.47}
+ v(ref)=@VREF@ v(sig)=@VSIG@ v(xpa.t)=0.28
.control
op
ac dec 50 1e3 1e10
let vi = v(in)
let hs = v(sig)/vi
let hr = v(ref)/vi
wrdata lpf_ac.txt real(hs) imag(hs) real(hr) imag(hr)
echo "lpf_deck_done = 1"
.endc
.end
