* zi_probe, hand-written
.subckt zi_probe A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1.12u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1.12u l=0.45u
.ends zi_probe
