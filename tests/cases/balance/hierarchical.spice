* hierarchical extraction, the cell defined beside the block that calls it
.subckt zi_puf_1 EN Q VDD VSS
X0 P N tail VSS sg13_hv_nmos w=1.32u l=0.45u
X1 N P tail VSS sg13_hv_nmos w=1.32u l=0.45u
Cw0 P VSS 0.14421f
Cw1 N VSS 0.14421f
.ends zi_puf_1
.subckt zi_puf_block en q[0] q[1] VDD VSS
Xpuf0 en q[0] VDD VSS zi_puf_1
Xpuf1 en q[1] VDD VSS zi_puf_1
C0 q[0] VSS 1.2f
C1 q[1] VSS 1.4f
.ends zi_puf_block
