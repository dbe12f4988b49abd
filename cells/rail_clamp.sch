v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail_clamp: RC-triggered sg13_hv NMOS clamp between VDD and VSS.
A fast VDD edge (an HBM zap through the PMOS diodes of the ESD sections) leaves TRIG low behind R1-C1, the
inverter MPI/MNI drives GATE to VDD and MC sinks the zap. A supply ramp of microseconds lets TRIG follow VDD
within tau x dV/dt (0.13 V for 2.625 V in 10 us), so GATE stays low and MC stays off. Idle: TRIG = VDD,
GATE = VSS; only leakage flows.} -40 -330 0 0 0.25 0.25 {}
C {iopin.sym} -40 -140 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -110 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=TRIG}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l3 lab=TRIG}
C {lab_pin.sym} 200 230 0 0 {name=l4 lab=VSS}
T {R1 = 100 kohm (rppd, 390 squares of 0.5 um) and
C1 = 5.0 pF (cap_cmim 57.7 x 57.7 um): tau = 0.50 us
(0.41-0.61 us over bcs-wcs), inside 0.2-1 us: long
against the 150 ns HBM decay, short against the
10 us supply ramp.} 100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MPI model=sg13_hv_pmos spiceprefix=X w=600u l=0.4u ng=60 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=TRIG}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=GATE}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VDD}
T {MPI: 600u/0.4u (60 fingers of 10 um). Pulls the clamp gate
(6.6 mm of gate) up while VDD is still low in the first ns of a
zap: 200u let VDD overshoot to 2.0 V at a 0.67 A edge, 600u
holds it at 1.7 V. Its leakage is part of the idle current.} 420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MNI model=sg13_hv_nmos spiceprefix=X w=40u l=0.45u ng=4 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 480 200 0 0 {name=l10 lab=TRIG}
C {lab_pin.sym} 520 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l12 lab=VSS}
T {MNI: 40u/0.45u. Holds GATE at VSS in use and during
the supply ramp, against MC's gate-drain coupling.} 420 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X w=6600u l=0.45u ng=220 m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {MC: 6.6 mm / 0.45u (220 fingers of 30 um). The budget
is VDD <= 1.5 V while it sinks 0.67 A (the peak of a 1 kV
HBM zap) with VGS = VDS = VDD: 6.0 mm gave 1.54 V at tt,
6.6 mm gives 1.49 V (1.57 and 1.65 V at
slow_cold and slow_hot). l = 0.45u, the hv minimum, for the
most current per um. Off: about 80 nA at fast_hot.} 820 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CW model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=VSS}
T {CW: estimated wire load of the clamp's
wide VDD bus, 20 fF.} 1220 60 0 0 0.2 0.2 {}
