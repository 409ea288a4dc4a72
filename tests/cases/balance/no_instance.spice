* flat extraction with coupling and no zi_puf_1
.subckt zi_puf_block en a b q[0] q[1] q[2] q[3] VDD VSS
X0 xnand0/Y a VDD VDD sg13_hv_pmos w=1.135u l=0.45u
X1 xnand0/Y b VDD VDD sg13_hv_pmos w=1.135u l=0.45u
X2 xnand0/Y a xnand0/N VSS sg13_hv_nmos w=1.32u l=0.45u
X3 xnand0/N b VSS VSS sg13_hv_nmos w=1.32u l=0.45u
C0 xnand0/N VSS 42.7a
C1 xnand0/Y VSS 0.2653f
C2 xnand0/Y a 61.3a
C3 en VSS 1.873f
C4 VDD VSS 4.21f
.ends zi_puf_block
.end
