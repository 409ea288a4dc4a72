.SUBCKT zi_probe A Y VDD VSS
.include other.cdl
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1.32u l=0.45u ng=1
.ENDS
