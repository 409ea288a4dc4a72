* zi_tap: NWell tie to VDD, substrate tie to VSS
.SUBCKT zi_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
