* zi_fill_1: fill, 1 site
.SUBCKT zi_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
