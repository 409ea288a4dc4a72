* zi_puf_1, reduced to its pair, precharge and first inverters
.subckt zi_puf_1 EN Q VDD VSS
X0 P N tail VSS sg13_hv_nmos ad=0.2508p pd=1.7u as=0.2508p ps=1.7u w=1.32u l=0.45u
+ pre_layout=0
X1 N P tail VSS sg13_hv_nmos ad=0.2508p pd=1.7u as=0.2508p ps=1.7u w=1.32u l=0.45u
+ pre_layout=0
X2 tail EN VSS VSS sg13_hv_nmos ad=0.4488p pd=3.32u as=0.4488p ps=3.32u w=1.32u l=0.45u pre_layout=0
X3 P EN VDD VDD sg13_hv_pmos ad=0.2584p pd=2.2u as=0.2584p ps=2.2u w=0.76u l=0.45u pre_layout=0
X4 N EN VDD VDD sg13_hv_pmos ad=0.2584p pd=2.2u as=0.2584p ps=2.2u w=0.76u l=0.45u pre_layout=0
X5 P EN N VDD sg13_hv_pmos ad=0.2584p pd=2.2u as=0.2584p ps=2.2u w=0.76u l=0.45u pre_layout=0
X6 pb P VSS VSS sg13_hv_nmos ad=0.2584p pd=2.2u as=0.2584p ps=2.2u w=0.76u l=0.45u pre_layout=0
X7 pb P VDD VDD sg13_hv_pmos ad=0.3859p pd=2.95u as=0.3859p ps=2.95u w=1.135u l=0.45u pre_layout=0
X8 nb N VSS VSS sg13_hv_nmos ad=0.2584p pd=2.2u as=0.2584p ps=2.2u w=0.76u l=0.45u pre_layout=0
X9 nb N VDD VDD sg13_hv_pmos ad=0.3859p pd=2.95u as=0.3859p ps=2.95u w=1.135u l=0.45u pre_layout=0
Cw0 P N 1.2e-17
Cw1 P VDD 2.1034e-16
Cw2 P VSS 1.4421e-16
Cw3 P EN 5.12e-17
Cw4 P pb
+ 3.3e-17
Cw5 N VDD 0.21034f
Cw6 N VSS 1.4421e-16
Cw7 N EN 51.2a
Cw8 N nb 33a
Cw9 EN VSS 4.1e-16
Cw10 VDD VSS 9.082e-17
Cw11 pb VSS 6.538e-17
Cw12 nb VSS 6.538e-17
Cw13 tail VSS 1.0564e-16
.ends zi_puf_1
