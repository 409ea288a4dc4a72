* block extraction that calls the cell as a subcircuit defined in another file
.subckt zi_puf_block en q[0] q[1] VDD VSS
Xpuf0 en q[0] VDD VSS zi_puf_1
Xpuf1 en q[1] VDD VSS zi_puf_1
C0 q[0] VSS 1.2f
C1 q[1] VSS 1.4f
C2 xpuf0/P VSS 0.3f
C3 xpuf0/N VSS 0.3f
.ends zi_puf_block
