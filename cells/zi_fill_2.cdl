* zi_fill_2: fill, 2 sites
.SUBCKT zi_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
