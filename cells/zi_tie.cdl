* zi_tie: HI = 1, LO = 0
.SUBCKT zi_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 LO HI VSS VSS sg13_hv_nmos m=1 w=1.32u l=0.45u ng=1
MP0 HI LO VDD VDD sg13_hv_pmos m=1 w=1.135u l=0.45u ng=1
.ENDS
