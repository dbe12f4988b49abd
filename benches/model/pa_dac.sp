* model bench, blocks 4 and 5: the post-amplifier into its load, and the
* offset DAC into the same loads, at the mean photocurrent
* Written into $SIGNOFF_DIR by scripts/model_bench.py (@...@ fields).
* INP and INN are held at the ctle's output levels (@VCTP@ and @VCTN@ V,
* the ctle deck's operating point) through 100 ohm a side; the gain is
* taken at the pins, so the source's divider stays in the ctle deck's
* figures, where the post-amp loads the ctle. Load as in rx_top.
* AC: the gain at the pins, 1 MHz to 100 GHz, code 100000.
* DC: vd from -0.4 to 0.4 V, for the pair's output limit.
* OP at codes 000000, 100000 and 111111: the DAC's step.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/supplies.inc
vd vd 0 dc 0 ac 1
ep sp 0 vp0 0 1
vp0 vp0 0 dc @VCTP@
ep2 spp sp vd 0 0.5
en sn 0 vn0 0 1
vn0 vn0 0 dc @VCTN@
en2 snn sn vd 0 -0.5
rsp spp inp 100
rsn snn inn 100
xbias iref vbn vbp vbcas vbcas2 vdd 0 bias_tree
xpa inp inn outp outn vdd 0 vbn vbcas2 postamp
xw_outp outp 0 cparasitic c=20f
xw_outn outn 0 cparasitic c=20f
* code sources at VDDL levels, 100000 to start
vc5 d5 0 dc {vddl}
vc4 d4 0 dc 0
vc3 d3 0 dc 0
vc2 d2 0 dc 0
vc1 d1 0 dc 0
vc0 d0 0 dc 0
xls5 d5 dh5 db5 vddl vdd 0 lvl_shift
xls4 d4 dh4 db4 vddl vdd 0 lvl_shift
xls3 d3 dh3 db3 vddl vdd 0 lvl_shift
xls2 d2 dh2 db2 vddl vdd 0 lvl_shift
xls1 d1 dh1 db1 vddl vdd 0 lvl_shift
xls0 d0 dh0 db0 vddl vdd 0 lvl_shift
xdac dh5 dh4 dh3 dh2 dh1 dh0 db5 db4 db3 db2 db1 db0 outp outn 0 vbn offset_dac
xcmp outp outn cmp vdd vddl 0 vbn comparator
ccmp cmp 0 5f
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.05} v(vbcas)=1.7 v(vbcas2)={vdd-0.47}
+ v(xpa.t)=0.28
.control
op
let vmid = v(outp)-v(outn)
print vmid > dac_mid.txt
ac dec 50 1e6 1e11
let g = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata pa_ac.txt real(g) imag(g)
dc vd -0.4 0.4 0.02
let vo = v(outp)-v(outn)
wrdata pa_dc.txt vo
alter vc5 dc=0
op
let vlow = v(outp)-v(outn)
print vlow > dac_low.txt
alter vc5 dc=@VDDL@
alter vc4 dc=@VDDL@
alter vc3 dc=@VDDL@
alter vc2 dc=@VDDL@
alter vc1 dc=@VDDL@
alter vc0 dc=@VDDL@
op
let vhigh = v(outp)-v(outn)
print vhigh > dac_high.txt
echo "pa_dac_deck_done = 1"
.endc
.end
