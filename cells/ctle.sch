v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle: switchable continuous-time equalizer between ref_lpf and postamp. An npn13G2 pair (8 separate Nx=1 devices a side,
DR24) with split hv NMOS tails and R_S between the emitters; C_S bridges R_S through MSW, which PK closes (RATE high).
Both modes share the DC path, so a trim made dark holds when RATE changes. INP high makes OUTN fall (INP to OUTP non-inverting).
Loads: R_L from TOP, a node that MPS drives; the common-mode loop (QE1, QE2, MPD, MPO) sets TOP so that the output
common mode (OCM, sensed by ROP and RON) equals REF's level (ICM, sensed by RIP and RIN from INP alone), which is TIA_OUT's level
less the base-current drop: the postamp's input then tracks VBE over the corners as it did on TIA_OUT (DR23).
With the output at the input's level the pair's VCE is about 0.85 V, so the cell has no cascode and VBCAS2 is unused.} 0 -600 0 0 0.3 0.3 {}
C {iopin.sym} 0 -330 0 0 {name=p1 lab=INP}
C {iopin.sym} 0 -300 0 0 {name=p2 lab=INN}
C {iopin.sym} 0 -270 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 0 -240 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 0 -210 0 0 {name=p5 lab=PK}
C {iopin.sym} 0 -180 0 0 {name=p6 lab=PKB}
C {iopin.sym} 0 -150 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -120 0 0 {name=p8 lab=VSS}
C {iopin.sym} 0 -90 0 0 {name=p9 lab=VBN}
C {iopin.sym} 0 -60 0 0 {name=p10 lab=VBCAS2}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=QP[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=OUTN}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=EP}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
T {8 separate Nx=1 a side at 0.38 mA: 8 mismatch draws a side against the DAC range (DR24), gm about 0.1 S a side} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=QN[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MTP l=0.5u w=350u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l9 lab=EP}
C {lab_pin.sym} 680 100 0 0 {name=l10 lab=VBT}
C {lab_pin.sym} 720 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l12 lab=VSS}
T {split tails, 3.1 mA each at the 0.27 V emitter node. L = 0.5 um: an L = 1 um tail of the same current is 0.8 pF there at 100 MHz and about 120 ohm at 10 GHz, and lifted the flat mode by about 1 dB between 1 and 5 GHz} 660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MTN l=0.5u w=350u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 980 100 0 0 {name=l14 lab=VBT}
C {lab_pin.sym} 1020 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RS w=4e-6 l=0.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 0 {name=l17 lab=EP}
C {lab_pin.sym} 1300 130 0 0 {name=l18 lab=EN}
T {R_S 70 ohm: sets the DC gain with R_L (about 1.2) and the boost, 1 + gm R_S / 2} 1260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=CSP model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l19 lab=EP}
C {lab_pin.sym} 1600 130 0 0 {name=l20 lab=SA}
T {C_S 1.8 pF a half (0.9 pF across R_S): boost zero near 2.5 GHz with R_S} 1560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=CSN model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 1900 130 0 0 {name=l22 lab=SB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MSW l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l23 lab=SA}
C {lab_pin.sym} 2180 100 0 0 {name=l24 lab=PK}
C {lab_pin.sym} 2220 130 0 0 {name=l25 lab=SB}
C {lab_pin.sym} 2220 100 0 0 {name=l26 lab=VSS}
T {switch 200/0.45: wider ones raised the boost at 12.5 GHz but added off-state capacitance that lifts the flat mode} 2160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 100 0 0 {name=RBA w=0.5e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 70 0 0 {name=l27 lab=SA}
C {lab_pin.sym} 2500 130 0 0 {name=l28 lab=PKB}
T {3.3 kohm: holds SA and SB at PKB, so at VDD with the switch off (junctions reverse biased, less off-state capacitance) and at 0 V with it on;
with 21 kohm, C_S recharged through it for 39 ns after RATE changed and the trimmed output moved by up to 1.1 mV meanwhile} 2460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 100 0 0 {name=RBB w=0.5e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 70 0 0 {name=l29 lab=SB}
C {lab_pin.sym} 2800 130 0 0 {name=l30 lab=PKB}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=MBT l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 80 500 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 120 530 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 120 500 0 0 {name=l34 lab=VSS}
T {100 uA from VBN, as the reference diode} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MPB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l36 lab=PB}
C {lab_pin.sym} 420 530 0 0 {name=l37 lab=PB}
C {lab_pin.sym} 420 500 0 0 {name=l38 lab=VDD}
T {PMOS mirror: turns the VBN sink into a source} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=MPT l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 680 500 0 0 {name=l40 lab=PB}
C {lab_pin.sym} 720 530 0 0 {name=l41 lab=VBT}
C {lab_pin.sym} 720 500 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MDT l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l43 lab=VBT}
C {lab_pin.sym} 980 500 0 0 {name=l44 lab=VBT}
C {lab_pin.sym} 1020 530 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l46 lab=VSS}
T {diode of the tails' own L, so that the tails mirror it by W (35 x)} 960 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 500 0 0 {name=CBT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l47 lab=VBT}
C {lab_pin.sym} 1300 530 0 0 {name=l48 lab=VSS}
T {0.6 pF: filters the bias noise off VBT (common mode to both tails)} 1260 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RLP w=4e-6 l=0.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l49 lab=TOP}
C {lab_pin.sym} 1600 530 0 0 {name=l50 lab=OUTP}
T {R_L 57 ohm: output pole near 15 GHz with the postamp input (146 fF), the pair and the wire} 1560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 500 0 0 {name=RLN w=4e-6 l=0.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 470 0 0 {name=l51 lab=TOP}
C {lab_pin.sym} 1900 530 0 0 {name=l52 lab=OUTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 500 0 0 {name=MPS l=0.5u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 2180 500 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 2220 530 0 0 {name=l55 lab=TOP}
C {lab_pin.sym} 2220 500 0 0 {name=l56 lab=VDD}
T {supplies both tails (6.2 mA) at VSG about 1.1 V; VSD 1.0 V at slow_cold} 2160 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 900 0 0 {name=RIP w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 0 {name=l57 lab=INP}
C {lab_pin.sym} 100 930 0 0 {name=l58 lab=ICM}
T {50 kohm each, both from INP (REF), which carries no signal above 2.3 MHz: sensed from INP and INN
the loop took SIG's half of the signal as common mode and moved Zt at 100 MHz by 0.13 dB (tt)} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RIN w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l59 lab=INP}
C {lab_pin.sym} 400 930 0 0 {name=l60 lab=ICM}
C {sg13g2_pr/rppd.sym} 700 900 0 0 {name=ROP w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 870 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 700 930 0 0 {name=l62 lab=OCM}
T {equal to RIP, RIN: the error pair's base currents drop the same voltage on both sides} 660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=RON w=0.5e-6 l=96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 1000 930 0 0 {name=l64 lab=OCM}
C {sg13g2_pr/npn13G2.sym} 1300 900 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 870 0 0 {name=l65 lab=PG}
C {lab_pin.sym} 1280 900 0 0 {name=l66 lab=ICM}
C {lab_pin.sym} 1320 930 0 0 {name=l67 lab=EE}
C {lab_pin.sym} 1320 900 0 0 {name=l68 lab=VSS}
T {error pair, Nx=1 at 50 uA each} 1260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 900 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 870 0 0 {name=l69 lab=PD}
C {lab_pin.sym} 1580 900 0 0 {name=l70 lab=OCM}
C {lab_pin.sym} 1620 930 0 0 {name=l71 lab=EE}
C {lab_pin.sym} 1620 900 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 900 0 0 {name=MNE l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 870 0 0 {name=l73 lab=EE}
C {lab_pin.sym} 1880 900 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 1920 930 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1920 900 0 0 {name=l76 lab=VSS}
T {100 uA from VBN} 1860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 900 0 0 {name=MPD l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2180 900 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 2220 930 0 0 {name=l79 lab=PD}
C {lab_pin.sym} 2220 900 0 0 {name=l80 lab=VDD}
T {VSG about 1.15 V at 50 uA: keeps QE2 at VCE 1.3 V or less at fast_hot} 2160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 900 0 0 {name=MPO l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2480 900 0 0 {name=l82 lab=PD}
C {lab_pin.sym} 2520 930 0 0 {name=l83 lab=PG}
C {lab_pin.sym} 2520 900 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=CC model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l85 lab=PG}
C {lab_pin.sym} 2800 930 0 0 {name=l86 lab=TOP}
T {1.8 pF Miller capacitor across MPS: PG is the loop's dominant pole. At 0.6 pF a 20 mV step of the input common mode rang for 8 ns (peaks -43, +17, -6 mV)} 2760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 1270 0 0 {name=l87 lab=EP}
C {lab_pin.sym} 100 1330 0 0 {name=l88 lab=VSS}
T {wire loads (estimates): EP, EN 10 fF, eight emitters, a tail drain, R_S and C_S each} 60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l89 lab=EN}
C {lab_pin.sym} 400 1330 0 0 {name=l90 lab=VSS}
