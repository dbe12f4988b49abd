v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {esd_sec1: one section of the distributed ESD line. A dual diode from the drain-body junctions of gate-off
sg13_hv devices: the PMOS drain-N-well diode conducts IO -> VDD (pulses above VDD, into the rail clamp),
the NMOS drain-substrate diode conducts VSS -> IO (pulses below VSS). Gate and source sit on the rail, so
both are off in use; beyond the rail each also conducts as a diode-connected MOS.
Sized with L1, L2 and the TIA's input impedance as one ladder for both rates (design notes, ESD line for both
rates). 30 NMOS and 22 PMOS narrow-drain pairs (about 200 fF at 0.9 V, tt): with sec2 they hold TIA_IN to 2.40 V
(+1 kV) and 2.14 V (-1 kV) at slow_hot (extracted), while noise at slow_hot is 0.807 uA and Zt at 12.5 GHz is
13.5 dB under its 100 MHz value there. Drawn by layout/esd_sec1.py.} -40 -330 0 0 0.25 0.25 {}
C {iopin.sym} -40 -140 0 0 {name=p1 lab=IO}
C {iopin.sym} -40 -110 0 0 {name=p2 lab=VDD}
C {iopin.sym} -40 -80 0 0 {name=p3 lab=VSS}
C {sym/esd_nmos.sym} 200 0 0 0 {name=MN model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=2 m=30
ad=1.9p pd=10.76u as=3.4p ps=21.36u}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=IO}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {MN: 30 finger pairs, each w=10u (2 x 5 um) around one 0.38 um drain stripe
(one contact column: the kit's junction series resistance is 5000 l/w per device,
so the HBM current per fF grows as the drain narrows): ad = 5u x 0.38u,
pd = 2 x (5u + 0.38u); two outer 0.34 um sources. l = 0.45u (minimum: most
channel current beyond the rail per fF). Pairs as m copies, not one ng=2m device:
the kit's substrate resistance in series with the junction grows with ng per device. 30 pairs (300 um): about 135 fF at 0.9 V;
the NMOS sets the -1 kV peak, so NMOS pairs outnumber PMOS pairs.} 100 60 0 0 0.2 0.2 {}
C {sym/esd_pmos.sym} 600 0 0 0 {name=MP model=sg13_hv_pmos spiceprefix=X w=10u l=0.4u ng=2 m=22
ad=1.9p pd=10.76u as=3.4p ps=21.36u}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=IO}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VDD}
T {MP: 22 finger pairs drawn like MN (same 0.38 um drain stripe, l = 0.4u minimum).
22 pairs (220 um): about 66 fF at 0.9 V (N-well bias 1.6 V); the +1 kV path into the rail clamp
(fewer pairs raise Q1's base current at +1 kV, more lower Zt at 12.5 GHz).} 500 60 0 0 0.2 0.2 {}
