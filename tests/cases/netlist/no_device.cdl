.SUBCKT zi_probe VDD VSS
.ENDS
