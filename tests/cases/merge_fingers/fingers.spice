* demo, extracted by Magic
.subckt demo A B G VDD VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.45u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=2.5p pd=13u as=1.5p ps=8u w=5u l=0.45u pre_layout=0
X2 R1 A B rppd l=2u w=1u b=0
X3 A G B VSS sg13_hv_nmos ad=0.5p pd=4u as=3.5p ps=20u w=5u l=0.45u pre_layout=0
X4 A G B VSS sg13_hv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.9u pre_layout=0
X5 A VSS B VSS sg13_hv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.45u pre_layout=0
X6 VDD VDD A VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.4u pre_layout=0
X7 A VDD VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
Cw0 A VSS 2.5e-15
Cw1 A B 1.2e-16
Rfloat0 R1 0 1e15
.ends demo
