* section, extracted by Magic
.subckt section IO VDD VSS
X0 IO VSS VSS VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X1 VSS VSS IO VSS sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X2 IO VSS VSS VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X3 VSS VSS IO VSS sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X4 IO VSS VSS VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X5 VSS VSS IO VSS sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X6 IO VSS VSS VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X7 VSS VSS IO VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X8 IO VDD VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=3.4p ps=20.68u w=5u l=0.4u pre_layout=0
X9 VDD VDD IO VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.4u pre_layout=0
X10 IO VDD VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
X11 VDD VDD IO VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.4u pre_layout=0
X12 IO VDD VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
X13 VDD VDD IO VDD sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.4u pre_layout=0
Cw0 IO VDD 3.1e-15
Cw1 IO VSS 5.2e-15
.ends section
