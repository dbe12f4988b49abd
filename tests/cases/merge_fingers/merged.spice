* demo, extracted by Magic
* MOSFET fingers merged by scripts/merge_fingers.py
.subckt demo A B G VDD VSS
X0 A G B VSS sg13_hv_nmos w=5u l=0.45u m=3 ad=1e-12 pd=6e-06 as=2.66666667e-12 ps=1.46666667e-05 pre_layout=0
X2 R1 A B rppd l=2u w=1u b=0
X4 A G B VSS sg13_hv_nmos w=5u l=0.9u m=1 ad=1e-12 pd=6e-06 as=2e-12 ps=1.1e-05 pre_layout=0
X5 A VSS B VSS sg13_hv_nmos w=5u l=0.45u m=1 ad=1e-12 pd=6e-06 as=2e-12 ps=1.1e-05 pre_layout=0
X6 VDD VDD A VDD sg13_hv_pmos w=5u l=0.4u m=2 ad=1.7e-12 pd=1.068e-05 as=9.5e-13 ps=5.38e-06 pre_layout=0
Cw0 A VSS 2.5e-15
Cw1 A B 1.2e-16
Rfloat0 R1 0 1e15
.ends demo
