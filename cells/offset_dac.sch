v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_dac: 6-bit binary current-steering DAC, offset binary. Bit k has 2^k unit sinks of 40 uA (hv NMOS
mirrors of VBN, separate instances: each its own mismatch draw), steered by an hv NMOS pair: Dk high sends
the bit to ION (on OUTN), Dk low to IOP (on OUTP). A higher code pulls OUTN down: OUTP-OUTN rises by
2 x 40 uA x 25 ohm = 2 mV a step, +-63 mV over the range (DR5). Dk/DBk come from lvl_shift at VDD levels.} 0 -600 0 0 0.3 0.3 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=D5}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=D4}
C {iopin.sym} 0 -340 0 0 {name=p3 lab=D3}
C {iopin.sym} 0 -310 0 0 {name=p4 lab=D2}
C {iopin.sym} 0 -280 0 0 {name=p5 lab=D1}
C {iopin.sym} 0 -250 0 0 {name=p6 lab=D0}
C {iopin.sym} 0 -220 0 0 {name=p7 lab=DB5}
C {iopin.sym} 0 -190 0 0 {name=p8 lab=DB4}
C {iopin.sym} 0 -160 0 0 {name=p9 lab=DB3}
C {iopin.sym} 0 -130 0 0 {name=p10 lab=DB2}
C {iopin.sym} 0 -100 0 0 {name=p11 lab=DB1}
C {iopin.sym} 0 -70 0 0 {name=p12 lab=DB0}
C {iopin.sym} 0 -40 0 0 {name=p13 lab=IOP}
C {iopin.sym} 0 -10 0 0 {name=p14 lab=ION}
C {iopin.sym} 0 20 0 0 {name=p15 lab=VSS}
C {iopin.sym} 0 50 0 0 {name=p16 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MU5[31:0] l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit sink: 40 uA at 5 uA/um, L = 1 um for matching; bit 5 = 32 units} 160 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=S5}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MU4[15:0] l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=S4}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MU3[7:0] l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=S3}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MU2[3:0] l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l13 lab=S2}
C {lab_pin.sym} 780 200 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 820 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MU1[1:0] l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l17 lab=S1}
C {lab_pin.sym} 980 200 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1020 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MU0 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l21 lab=S0}
C {lab_pin.sym} 1180 200 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1220 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l24 lab=VSS}
T {steering pairs: 2 um of width per unit, L = 0.45 um; the on switch's source sits near 1.5 V} 160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MA5 l=0.45u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l25 lab=ION}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=D5}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=S5}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MB5 l=0.45u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l29 lab=IOP}
C {lab_pin.sym} 280 0 0 0 {name=l30 lab=DB5}
C {lab_pin.sym} 320 30 0 0 {name=l31 lab=S5}
C {lab_pin.sym} 320 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MA4 l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=ION}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=D4}
C {lab_pin.sym} 420 30 0 0 {name=l35 lab=S4}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MB4 l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l37 lab=IOP}
C {lab_pin.sym} 480 0 0 0 {name=l38 lab=DB4}
C {lab_pin.sym} 520 30 0 0 {name=l39 lab=S4}
C {lab_pin.sym} 520 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MA3 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=ION}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=D3}
C {lab_pin.sym} 620 30 0 0 {name=l43 lab=S3}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MB3 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l45 lab=IOP}
C {lab_pin.sym} 680 0 0 0 {name=l46 lab=DB3}
C {lab_pin.sym} 720 30 0 0 {name=l47 lab=S3}
C {lab_pin.sym} 720 0 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MA2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l49 lab=ION}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=D2}
C {lab_pin.sym} 820 30 0 0 {name=l51 lab=S2}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MB2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l53 lab=IOP}
C {lab_pin.sym} 880 0 0 0 {name=l54 lab=DB2}
C {lab_pin.sym} 920 30 0 0 {name=l55 lab=S2}
C {lab_pin.sym} 920 0 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l57 lab=ION}
C {lab_pin.sym} 980 0 0 0 {name=l58 lab=D1}
C {lab_pin.sym} 1020 30 0 0 {name=l59 lab=S1}
C {lab_pin.sym} 1020 0 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MB1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l61 lab=IOP}
C {lab_pin.sym} 1080 0 0 0 {name=l62 lab=DB1}
C {lab_pin.sym} 1120 30 0 0 {name=l63 lab=S1}
C {lab_pin.sym} 1120 0 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MA0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l65 lab=ION}
C {lab_pin.sym} 1180 0 0 0 {name=l66 lab=D0}
C {lab_pin.sym} 1220 30 0 0 {name=l67 lab=S0}
C {lab_pin.sym} 1220 0 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l69 lab=IOP}
C {lab_pin.sym} 1280 0 0 0 {name=l70 lab=DB0}
C {lab_pin.sym} 1320 30 0 0 {name=l71 lab=S0}
C {lab_pin.sym} 1320 0 0 0 {name=l72 lab=VSS}
