* rx_top: the CutOffset TIA receiver front end (hand-written).
* Joins the leaf cells (netlisted from cells/*.sch) with the off-core parts:
* the pad (kit bondpad plus its capacitance) and the two series inductors of
* the distributed ESD line, each an L with a series R for Q = 10 at 5 GHz.

* rx_line: pad -> L1 -> esd_sec1 -> L2 -> esd_sec2 (N2, the TIA's input).
* The pad, the photodiode's 100 fF (on the bench) and the two sections,
* split by L1 and L2, form an artificial line into the TIA instead of one
* lumped capacitance (the specification, The product).
.subckt rx_line PAD N2 VDD VSS
* L1, L2 sized with the sections and the TIA's input impedance as one
* ladder for both rates (design notes, ESD line for both rates).
* L1 0.7 nH: N0 and esd_sec1 then swing against each other near 21 GHz,
* out of the band up to 20 GHz (14-15 GHz with 1.5 nH, design review DR18).
* L2 1.6 nH: its rise below 5 GHz holds the noise at slow_hot at 0.81 uA.
* A smaller L2 gains Zt at 12.5 GHz and costs noise there.
.param l1=0.7n l2=1.6n
* 80 um pad on TopMetal2: about 31 fF from the kit's extraction table
* (3.23 aF/um2 area, 31 aF/um fringe), plus 4 fF of pad-to-line wiring.
xpad PAD bondpad size=80u shape=0 padtype=0
xcpad PAD VSS cparasitic c=35f
* L1, L2 off-core: series R = 2 pi 5 GHz L / 10 for Q = 10 at 5 GHz.
L1 PAD N1A {l1}
RL1 N1A N1 {6.2832*5e9*l1/10}
xesd1 N1 VDD VSS esd_sec1
L2 N1 N2A {l2}
RL2 N2A N2 {6.2832*5e9*l2/10}
xesd2 N2 VDD VSS esd_sec2
.ends rx_line

* RATE (VDDL logic) is low for 10 Gb/s and high for 25 Gb/s
.subckt rx_top PAD OUTP OUTN CMP D5 D4 D3 D2 D1 D0 RATE IREF VDD VDDL VSS
xline PAD N2 VDD VSS rx_line
xclamp VDD VSS rail_clamp
xbias IREF VBN VBP VBCAS VBCAS2 VDD VSS bias_tree

* TIA: OUT and FB (the feedback network's end) join here, on TIA_OUT,
* through the loop's probe point: VLOOP (0 V, from the follower's side to
* FB) is a wire and ILOOP (0 A into TIA_OUT) an open in every deck but
* benches/loop.sp, which gives them AC to open the loop by Tian's method
* with all of the receiver's loads on it.
xtia N2 TIA_OUT TIA_FB VDD VSS VBCAS VBN VBP tia_core
vloop TIA_OUT TIA_FB dc 0 ac 0
iloop VSS TIA_OUT dc 0 ac 0
xlpf TIA_OUT REF SIG VSS ref_lpf
* TIA_OUT falls with light and drives the inverting input (SIG on INN) of the
* ctle, which is non-inverting from INP to OUTP like the post-amp, so light
* makes OUTP-OUTN positive (design review DR3). PK closes the ctle's boost.
xctle REF SIG CTP CTN PK PKB VDD VSS VBN VBCAS2 ctle
xpa CTP CTN OUTP OUTN VDD VSS VBN VBCAS2 postamp

* Offset DAC behind six level shifters: Dk high sinks bit k from OUTN.
xls5 D5 DH5 DB5 VDDL VDD VSS lvl_shift
xls4 D4 DH4 DB4 VDDL VDD VSS lvl_shift
xls3 D3 DH3 DB3 VDDL VDD VSS lvl_shift
xls2 D2 DH2 DB2 VDDL VDD VSS lvl_shift
xls1 D1 DH1 DB1 VDDL VDD VSS lvl_shift
xls0 D0 DH0 DB0 VDDL VDD VSS lvl_shift
xls6 RATE PK PKB VDDL VDD VSS lvl_shift
xdac DH5 DH4 DH3 DH2 DH1 DH0 DB5 DB4 DB3 DB2 DB1 DB0 OUTP OUTN VSS VBN offset_dac
xcmp OUTP OUTN CMP VDD VDDL VSS VBN comparator

* Estimated wire loads between the cells.
xw_tout TIA_OUT VSS cparasitic c=10f
xw_ref REF VSS cparasitic c=5f
xw_sig SIG VSS cparasitic c=5f
xw_ctp CTP VSS cparasitic c=10f
xw_ctn CTN VSS cparasitic c=10f
xw_outp OUTP VSS cparasitic c=20f
xw_outn OUTN VSS cparasitic c=20f
xw_vdd VDD VSS cparasitic c=200f
xw_vddl VDDL VSS cparasitic c=50f
.ends rx_top
