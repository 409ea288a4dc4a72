* zi_puf_1, extracted for LVS without capacitance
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
+ 3.3e-17
.ends zi_puf_1
