v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_shift: VDDL (1.2 V) logic to VDD (2.5 V) levels. Y follows A, YB is its complement.
An lv inverter makes AB; hv NMOS pull-downs (gates at VDDL levels) flip a cross-coupled hv PMOS pair.
The NMOS are wide and the PMOS long so that it flips at slow_cold with VDDL = 1.14 V.
The latch (L, LB) pulls down fast and up slowly: an hv inverter on each side drives the DAC's switch gates,
so Y = not LB rises as soon as LB falls and YB = not L falls only once L has risen: the DAC's steering pair
makes before it breaks, and a bit's sinks never lose their drain (a kick on the shared VBN line).} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -250 0 0 {name=p1 lab=A}
C {iopin.sym} 0 -220 0 0 {name=p2 lab=Y}
C {iopin.sym} 0 -190 0 0 {name=p3 lab=YB}
C {iopin.sym} 0 -160 0 0 {name=p4 lab=VDDL}
C {iopin.sym} 0 -130 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lv inverter: AB for the second pull-down} 60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=AB}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l5 lab=AB}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 120 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MN1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-downs 8/0.45: win over the PMOS with only 1.14 V on the gate} 260 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 0 {name=l9 lab=LB}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=A}
C {lab_pin.sym} 320 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l13 lab=L}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 520 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cross-coupled PMOS 1/1: weak, so the pull-downs flip them} 260 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=L}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=LB}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=LB}
C {lab_pin.sym} 520 30 0 0 {name=l23 lab=L}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPY l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output inverters 8/0.45 and 4/0.45: about 0.2 ns into bit 5's
64 um switch gate (about 0.1 pF); their input loads the weak latch
PMOS with about 12 fF instead of that gate} 660 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=LB}
C {lab_pin.sym} 720 30 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MNY l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=LB}
C {lab_pin.sym} 720 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 720 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPYB l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MPY, MNY: YB from L} 860 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=L}
C {lab_pin.sym} 920 30 0 0 {name=l35 lab=YB}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MNYB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 lab=YB}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=L}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=VSS}
