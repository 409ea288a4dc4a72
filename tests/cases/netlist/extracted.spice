* extracted-style netlist: fingers, continuation lines, capacitors
.subckt zi_probe A Y VDD VSS
XM0 Y A VSS VSS sg13_hv_nmos w=1.32u l=0.45u
+ ng=1
XM1 Y A VDD VDD sg13_hv_pmos w=1.135u l=0.45u ng=1
C0 Y VSS 1.2f
.ends zi_probe
