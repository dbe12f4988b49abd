v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_core: npn13G2 shunt-feedback TIA. Q1 (common emitter) with cascode Q1C into RC; Q2 follows X;
OUT joins FB outside the cell (rx_top), so that a bench can open the loop there;
FB -> RLS (bypassed by CLS) -> TAP -> RF -> TIA_IN closes the loop. MB, an hv PMOS bleed into the cascode
emitter through R_MBD, carries most of Ic1 so that RC sets the loop gain with little DC drop (DR1).
DC at tt: TIA_IN = TAP = 0.84 V, X = 1.94 V, OUT = 1.12 V; Ic1 3.9 mA (bleed 1.9), Q2 1.9 mA.
Drawn by layout/tia_core.py: its wire loads come from the extracted layout (no estimates here).} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 -90 0 0 {name=p8 lab=FB}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VSS}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VBCAS}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=VBN}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=VBP}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RIN w=10e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_IN 20 ohm (13 body + 2 x 3.5 contact, tt):
limits Q1's base current in an HBM zap (DR9),
not to a survivable level: more R_IN costs the
bandwidth (design notes, ESD network); wide so
that it adds little noise (0.6 nV/rtHz)} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=TIA_IN}
C {sg13g2_pr/npn13G2.sym} 300 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
T {Nx=8: low rb and re for noise, 3.9 mA} 260 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 0 {name=l3 lab=C1}
C {lab_pin.sym} 280 100 0 0 {name=l4 lab=TIA_IN}
C {lab_pin.sym} 320 130 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 100 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=8}
T {cascode: removes Q1's Miller capacitance} 460 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 70 0 0 {name=l7 lab=X}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=VBCAS}
C {lab_pin.sym} 520 130 0 0 {name=l9 lab=C1}
C {lab_pin.sym} 520 100 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MB l=0.5u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bleed 1.9 mA: short L keeps its drain capacitance on C1 small} 660 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 70 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} 720 130 0 0 {name=l13 lab=MBD}
C {lab_pin.sym} 720 100 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=RMBD w=4e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_MBD 300 ohm in MB's drain (0.57 V at 1.9 mA; MB's VSD 0.86 V at slow_cold): caps
MB's current near 5.5 mA when the solver's gmin steps pull VBP down, where MB flooded Q1
into thermal runaway; every operating point then converges, samples too
(design notes, Operating point: The bleed's resistor)} 660 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 270 0 0 {name=l37 lab=MBD}
C {lab_pin.sym} 700 330 0 0 {name=l38 lab=C1}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CMBD model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
T {C_MBD 0.5 pF across R_MBD (corner 1.1 GHz): without it R_MBD and MB's drain
load C1 with a loss in the band (bw -0.15 GHz, hf25 -1 dB at slow_cold); 0.5 pF
does 2 pF's work (bw -0.04 GHz at tt) with a quarter of the plate's capacitance on C1,
which 25 Gb/s feels (eye25 at slow_hot, design notes)} 860 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 0 {name=l39 lab=C1}
C {lab_pin.sym} 900 330 0 0 {name=l40 lab=MBD}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=RC w=4e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RC 270 ohm: loop gain about 17 (24.7 dB at 100 MHz, tt) with Q1's gm} 860 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 70 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 900 130 0 0 {name=l16 lab=X}
C {sg13g2_pr/npn13G2.sym} 1100 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=6}
T {follower Nx=6 at 1.9 mA: 1.4 deg more than Nx=8 at the loop's last unity crossing near 10 GHz
(45.5 deg at slow_rcbcs_hot), for 0.09 dB of the receiver's Zt at 12.5 GHz with RATE high (hf25 at tt)} 1060 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 70 0 0 {name=l17 lab=C2}
C {lab_pin.sym} 1080 100 0 0 {name=l18 lab=X}
C {lab_pin.sym} 1120 130 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 1120 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RC2 w=4e-6 l=2.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {180 ohm: 0.35 V off Q2's VCE (1.3 V at fast_hot, DR6)} 1260 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 70 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1300 130 0 0 {name=l22 lab=C2}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=CC2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF: decouples Q2's collector} 1460 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 70 0 0 {name=l23 lab=C2}
C {lab_pin.sym} 1500 130 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 1700 100 0 0 {name=RLS w=4e-6 l=2.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_LS 155 ohm: 0.3 V level shift at 1.9 mA (post-amp tail headroom)} 1660 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 70 0 0 {name=l25 lab=FB}
C {lab_pin.sym} 1700 130 0 0 {name=l26 lab=TAP}
C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=CLS model=cap_cmim w=74e-6 l=74e-6 m=3 spiceprefix=X}
T {24.8 pF bypass (3 x 74 um, the kit's largest MIM device): R_LS out of the signal path above 48 MHz, below PRBS7's
lowest line (79 MHz). No larger: its Metal5 plates put about 6 fF per pF on VSS, which loads the follower
and costs phase at the loop's last unity crossing near 10 GHz. No smaller: the R_LS doublet moves up
into the band, lifting Zt at 100 MHz against 12.5 GHz (hf25 at tt) and, at 5.4 pF, taking 1.1 dB off
Zt from 100 MHz to 1 GHz (DR13)} 1860 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 70 0 0 {name=l27 lab=FB}
C {lab_pin.sym} 1900 130 0 0 {name=l28 lab=TAP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MT l=1u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 mA sink (5 uA/um): Q2's bias through R_LS} 2060 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 70 0 0 {name=l29 lab=TAP}
C {lab_pin.sym} 2080 100 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 2120 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/rppd.sym} 2300 100 0 0 {name=RF w=1e-6 l=3.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_F 1.03 kohm: the transimpedance (noise 4 pA/rtHz)} 2260 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 70 0 0 {name=l33 lab=TAP}
C {lab_pin.sym} 2300 130 0 0 {name=l34 lab=TIA_IN}
C {sg13g2_pr/cap_cmim.sym} 2500 100 0 0 {name=CF model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
T {C_F 10 fF: damps the loop's peaking} 2460 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 70 0 0 {name=l35 lab=TAP}
C {lab_pin.sym} 2500 130 0 0 {name=l36 lab=TIA_IN}
