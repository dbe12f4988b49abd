v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {postamp: cascoded npn13G2 differential pair, 50 ohm back-terminating loads, into 100 ohm differential.
INP (REF) high makes OUTN fall: with SIG on INN, light (SIG falls) makes OUTP-OUTN positive (DR3).
Each side is 4 separate Nx=4 devices (no m=): 4 mismatch draws a side (DR5). Tail: MT, an hv NMOS mirror of
VBN (11 mA), whose current the input common mode does not set: a 25 uA mean lowers TIA_OUT and the tail node
by about 25 mV, which moved an rppd tail's current by 8% and a dark trim by 6% of the offset (DR17).} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=INP}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=INN}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=VSS}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=VBN}
C {iopin.sym} 0 -90 0 0 {name=p8 lab=VBCAS2}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=QP[3:0] model=npn13G2 spiceprefix=X Nx=4}
T {4 x Nx=4 at 1.3 mA each: gm 0.16 S a side
with the kit's emitter resistance, A = 4 into 25 ohm} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=CP}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=T}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=QN[3:0] model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=CN}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=T}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 100 0 0 {name=QCP model=npn13G2 spiceprefix=X Nx=8}
T {cascodes Nx=8: VCE 0.9 V, keeps the pair's
VCE under 1.5 V and its Miller capacitance off INP/INN (DR7)} 660 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 70 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} 680 100 0 0 {name=l10 lab=VBCAS2}
C {lab_pin.sym} 720 130 0 0 {name=l11 lab=CP}
C {lab_pin.sym} 720 100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 100 0 0 {name=QCN model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1020 70 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 980 100 0 0 {name=l14 lab=VBCAS2}
C {lab_pin.sym} 1020 130 0 0 {name=l15 lab=CN}
C {lab_pin.sym} 1020 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RLP w=10e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 ohm loads: back-terminate the 100 ohm line} 1260 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 70 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1300 130 0 0 {name=l18 lab=OUTP}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=RLN w=10e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1500 130 0 0 {name=l20 lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=MT l=1u w=2500u ng=250 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail 2500/1 at VBN: 125 x the reference diode (20/1, 100 uA) gives 11 mA with the tail node
at 0.28-0.30 V, the knee of its output curve (95% of its 0.5 V current, 190 ohm there at tt,
about 1.3% for the 25 mV that light takes off the tail node, against 8% for the 27 ohm rppd
it replaces); L = 1 um as the reference, for the mirror ratio over the corners} 1660 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 70 0 0 {name=l21 lab=T}
C {lab_pin.sym} 1680 100 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1720 130 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire loads (estimates): CP, CN 10 fF, the common node of four
pair collectors and a cascode emitter each; T 10 fF, eight emitters
and the tail's drain} 60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 370 0 0 {name=l23 lab=CP}
C {lab_pin.sym} 100 430 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l25 lab=CN}
C {lab_pin.sym} 300 430 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 400 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l27 lab=T}
C {lab_pin.sym} 500 430 0 0 {name=l28 lab=VSS}
