* model bench, block 1: tia_core with the input line, at the mean photocurrent
* Written into $SIGNOFF_DIR by scripts/model_bench.py, which replaces the
* @...@ fields. Same blocks and wiring as rx_top from the pad to the
* post-amplifier's load (the loop deck's surroundings): the line and the
* TIA, loaded by ref_lpf, the ctle and the post-amplifier into 100 ohm, biased by
* bias_tree from the 100 uA reference, the rail clamp on VDD. The DAC and
* comparator hang on OUTP/OUTN, off the TIA, and are left out here.
* Three AC runs at the operating point of @IDC@ A of photocurrent (the ac
* deck's 25 uA mean; see scripts/model_bench.py for why not dark):
*   1, 2  Tian's loop gain T, the loop opened where the follower's output
*         (tia_core OUT) meets the feedback network (FB), as in the loop deck
*   3     the TIA's closed-loop transimpedance V(TOUT)/I_pd, 1 A at the pad
* and the operating point of TOUT, REF and SIG, which bias the next decks.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rx_top.spice
.include @ROOT@/benches/common_rx.inc
ipd vpd pad dc @IDC@ ac 0
xline pad n2 vdd 0 rx_line
xclamp vdd 0 rail_clamp
xbias iref vbn vbp vbcas vbcas2 vdd 0 bias_tree
xtia n2 tout fb vdd 0 vbcas vbn vbp tia_core
vprobe tout fb dc 0 ac 1
iprobe 0 tout dc 0 ac 0
xlpf tout ref sig 0 ref_lpf
xrate 0 pk pkb vddl vdd 0 lvl_shift
xctle ref sig ctp ctn pk pkb vdd 0 vbn vbcas2 ctle
xpa ctp ctn outp outn vdd 0 vbn vbcas2 postamp
* the wire loads of rx_top on these nets
xw_tout tout 0 cparasitic c=10f
xw_ref ref 0 cparasitic c=5f
xw_sig sig 0 cparasitic c=5f
xw_ctp ctp 0 cparasitic c=10f
xw_ctn ctn 0 cparasitic c=10f
xw_outp outp 0 cparasitic c=20f
xw_outn outn 0 cparasitic c=20f
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.05} v(vbcas)=1.7 v(vbcas2)={vdd-0.47}
+ v(n2)=0.82 v(tout)=1.13 v(fb)=1.13 v(ref)=1.13 v(sig)=1.13
.control
op
print v(tout) v(ref) v(sig) > op.txt
ac dec 50 1e7 1e11
alter @iprobe[acmag]=1
alter @vprobe[acmag]=0
ac dec 50 1e7 1e11
alter @iprobe[acmag]=0
alter @ipd[acmag]=1
ac dec 50 1e7 1e11
let v1 = ac1.v(tout)
let i1 = ac1.vprobe#branch
let v2 = ac2.v(tout)
let i2 = ac2.vprobe#branch
let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let z = ac3.v(tout)
wrdata tia_ac.txt real(t) imag(t) real(z) imag(z)
echo "tia_deck_done = 1"
.endc
.end
