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
Budget 50-80 fF at 0.9 V on IO: MN 48 + MP 21 = 69 fF on this schematic (tt, AC). Drawn by layout/esd_sec1.py,
the extracted cell gives 75-81 fF over the corners (78 at tt), wiring included. sec1 is nearer the pad and takes
the larger share of the HBM current: it gets the larger share of the budget.} -40 -330 0 0 0.25 0.25 {}
C {iopin.sym} -40 -140 0 0 {name=p1 lab=IO}
C {iopin.sym} -40 -110 0 0 {name=p2 lab=VDD}
C {iopin.sym} -40 -80 0 0 {name=p3 lab=VSS}
C {sym/esd_nmos.sym} 200 0 0 0 {name=MN model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=2 m=8
ad=4p pd=11.6u as=3.4p ps=21.36u}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=IO}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {MN: 8 finger pairs, each w=10u (2 x 5 um) around one 0.8 um drain stripe
(two contact columns, wide drain metal for the HBM current): ad = 5u x 0.8u,
pd = 2 x (5u + 0.8u); two outer 0.34 um sources. l = 0.45u (minimum: most
channel current beyond the rail per fF). Pairs as m copies, not one ng=2m device:
the kit's substrate resistance in series with the junction grows with ng per device. 8 pairs (80 um): 48 fF at 0.9 V.} 100 60 0 0 0.2 0.2 {}
C {sym/esd_pmos.sym} 600 0 0 0 {name=MP model=sg13_hv_pmos spiceprefix=X w=10u l=0.4u ng=2 m=5
ad=4p pd=11.6u as=3.4p ps=21.36u}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=IO}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VDD}
T {MP: 5 finger pairs drawn like MN (same drain stripe, l = 0.4u minimum).
5 pairs (50 um): 21 fF at 0.9 V (N-well bias 1.6 V).} 500 60 0 0 0.2 0.2 {}
