v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_tree: every bias of the receiver from IREF (100 uA from the bench reference); nothing self-biased.
VBN: gate of a diode hv NMOS at 5 uA per um of width, L = 1 um; every sink in the receiver mirrors it.
VBP: hv PMOS diode at 2.5 uA per um of width, L = 1 um (the TIA bleed mirrors it).
VBCAS: 2 VBE + 0.1 V from VSS, so that Q1 of the TIA sits at VCE = VBE + 0.05 V (it follows X, DR1).
VBCAS2: VDD - 0.39 V at tt, a mirrored current in 3.2 kohm from VDD, so the post-amp cascode follows VDD (DR7).} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=IREF}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=VBN}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=VBP}
C {iopin.sym} 0 -110 0 0 {name=p4 lab=VBCAS}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=VBCAS2}
C {iopin.sym} 0 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 -20 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MN0 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference diode: 100 uA at about 0.93 V VGS, 5 uA/um} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RN w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {5.2 kohm with 0.6 pF: filters the reference's noise off VBN (50 kHz)} 260 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 70 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 300 130 0 0 {name=l6 lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 400 130 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN1 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {100 uA into the PMOS diode} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 620 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MP0 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS diode: 100 uA, 2.5 uA/um} 760 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 70 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 820 130 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 820 100 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=MP1 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {100 uA into the VBCAS stack} 960 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1020 130 0 0 {name=l19 lab=NCS}
C {lab_pin.sym} 1020 100 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=RS w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1.1 kohm: 0.11 V, the 0.05 V of Q1's VCB plus the
VBE difference of Nx=1 at 0.1 mA against Q1c} 1160 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 70 0 0 {name=l21 lab=NCS}
C {lab_pin.sym} 1200 130 0 0 {name=l22 lab=NQ2}
C {sg13g2_pr/npn13G2.sym} 1400 100 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
T {diode stack: 2 VBE that track Q1 and Q1c} 1360 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 70 0 0 {name=l23 lab=NQ2}
C {lab_pin.sym} 1380 100 0 0 {name=l24 lab=NQ2}
C {lab_pin.sym} 1420 130 0 0 {name=l25 lab=NQ1}
C {lab_pin.sym} 1420 100 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 100 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 70 0 0 {name=l27 lab=NQ1}
C {lab_pin.sym} 1580 100 0 0 {name=l28 lab=NQ1}
C {lab_pin.sym} 1620 130 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=RV w=1e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {isolates the decoupling from the stack} 1760 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 70 0 0 {name=l31 lab=NCS}
C {lab_pin.sym} 1800 130 0 0 {name=l32 lab=VBCAS}
C {sg13g2_pr/cap_cmim.sym} 2000 100 0 0 {name=CV model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF: holds the cascode base at HF} 1960 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 70 0 0 {name=l33 lab=VBCAS}
C {lab_pin.sym} 2000 130 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MN2 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {100 uA through R2} 2160 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 70 0 0 {name=l35 lab=VBCAS2}
C {lab_pin.sym} 2180 100 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 2220 130 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2220 100 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=R2 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {3.2 kohm: VBCAS2 0.39 V under VDD at tt (0.45 slow_cold), which keeps the post-amp pair's VCB above -0.2 V
at slow_cold (-0.11 V; -0.29 V with 4.5 kohm, where VBCAS2 sat 0.62 V under VDD) and its VCE at 1.2 V or less (fast_hot)} 2360 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 70 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 2400 130 0 0 {name=l40 lab=VBCAS2}
C {sg13g2_pr/cap_cmim.sym} 2600 100 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF to VDD: VBCAS2 follows VDD} 2560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 70 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 2600 130 0 0 {name=l42 lab=VBCAS2}
