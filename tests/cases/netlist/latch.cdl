* cross-coupled pair with one write device
.SUBCKT zi_latch W EN VDD VSS
*.PININFO W:I EN:I VDD:B VSS:B
MN1 p q VSS VSS sg13_hv_nmos m=1 w=0.76u l=0.45u ng=1
MP1 p q VDD VDD sg13_hv_pmos m=1 w=0.76u l=0.45u ng=1
MN2 q p VSS VSS sg13_hv_nmos m=1 w=0.76u l=0.45u ng=1
MP2 q p VDD VDD sg13_hv_pmos m=1 w=0.76u l=0.45u ng=1
MN3 p EN W VSS sg13_hv_nmos m=1 w=1.32u l=0.45u ng=1
.ENDS
