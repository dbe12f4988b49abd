* loop: TIA loop gain by Tian's method, with the whole input network
* The loop is opened where the follower's output (tia_core OUT) meets the
* feedback network (tia_core FB): a 0 V probe in series and a current
* injection at the driven side, in two AC runs. Same blocks and wiring as
* rx_top from the line to the post-amplifier's load; the DAC and comparator
* hang on OUTP/OUTN, off the TIA's loop, and are left out here.
* The deck writes T to loop.dat; scripts/loop_pm.py prints pm_deg, the
* smallest 180 - |phase(T)| over every unity crossing of |T| (the line's
* resonance lifts |T| above unity again near 8 GHz).
.include spice/rx_top.spice
.include benches/common_rx.inc
ipd vpd pad dc 25u
xline pad n2 vdd 0 rx_line
xclamp vdd 0 rail_clamp
xbias iref vbn vbp vbcas vbcas2 vdd 0 bias_tree
xtia n2 tout fb vdd 0 vbcas vbn vbp tia_core
* Tian's probe: from the driver (tout) to the loop's load (fb)
vprobe tout fb dc 0 ac 1
iprobe 0 tout dc 0 ac 0
xlpf tout ref sig 0 ref_lpf
xrate 0 pk pkb vddl vdd 0 lvl_shift
xctle ref sig ctp ctn pk pkb vdd 0 vbn vbcas2 ctle
xpa ctp ctn outp outn vdd 0 vbn vbcas2 postamp
xw_tout tout 0 cparasitic c=10f
xw_ctp ctp 0 cparasitic c=10f
xw_ctn ctn 0 cparasitic c=10f
* Starting guess for the operating point on this deck's own nets (the
* receiver's decks guess the same nets inside rx_top)
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.05} v(vbcas)=1.7 v(vbcas2)={vdd-0.47}
+ v(n2)=0.82 v(tout)=1.13 v(fb)=1.13 v(ref)=1.13 v(sig)=1.13
.control
op
ac dec 100 1e7 1e11
alter @iprobe[acmag]=1
alter @vprobe[acmag]=0
ac dec 100 1e7 1e11
let v1 = ac1.v(tout)
let i1 = ac1.vprobe#branch
let v2 = ac2.v(tout)
let i2 = ac2.vprobe#branch
let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let tmag = mag(t)
* loop gain at 100 MHz: point 100 of the 100-a-decade sweep from 10 MHz
let t100 = db(tmag)[100]
wrdata loop.dat t
echo "t100_db = $&t100"
.endc
.end
