v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_shift: VDDL (1.2 V) logic to VDD (2.5 V) levels. Y follows A, YB is its complement.
An lv inverter makes AB; hv NMOS pull-downs (gates at VDDL levels) flip a cross-coupled hv PMOS pair.
The NMOS are wide and the PMOS long so that it flips at slow_cold with VDDL = 1.14 V.} 0 -400 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 320 170 0 0 {name=l9 lab=YB}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=A}
C {lab_pin.sym} 320 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 520 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cross-coupled PMOS 1/1: weak, so the pull-downs flip them} 260 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=YB}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=YB}
C {lab_pin.sym} 520 30 0 0 {name=l23 lab=Y}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=VDD}
