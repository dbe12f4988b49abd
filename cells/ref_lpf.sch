v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_lpf: REF = TIA_OUT low-passed at about 2.3 MHz (the post-amp's reference, so that the mean
photocurrent cancels); SIG = TIA_OUT through an equal R_M, bypassed by C_M, so that both post-amp inputs
drop the same base-current voltage (IB x 3.9 kohm, about 26 mV at tt).} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} 0 -150 0 0 {name=p1 lab=IN}
C {iopin.sym} 0 -120 0 0 {name=p2 lab=REF}
C {iopin.sym} 0 -90 0 0 {name=p3 lab=SIG}
C {iopin.sym} 0 -60 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RL w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_LPF 3.9 kohm} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=REF}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CL model=cap_cmim w=110e-6 l=110e-6 m=1 spiceprefix=X}
T {C_LPF 18 pF: 2.3 MHz with R_LPF, far below
the 79 MHz repetition of PRBS7 at 10 Gb/s} 260 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 70 0 0 {name=l3 lab=REF}
C {lab_pin.sym} 300 130 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RM w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_M = R_LPF: equal IB x R on both inputs} 460 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 70 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 500 130 0 0 {name=l6 lab=SIG}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=CM model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
T {C_M 3 pF: over 40 x the post-amp's input capacitance} 660 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 70 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 700 130 0 0 {name=l8 lab=SIG}
