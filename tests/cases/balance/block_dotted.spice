* flat netlist with '.' as hierarchy separator, four balanced zi_puf_1
.subckt zi_puf_block en a b q[0] q[1] q[2] q[3] VDD VSS
X0 puf0.P puf0.N puf0.tail VSS sg13_hv_nmos w=1.32u l=0.45u
X1 puf0.N puf0.P puf0.tail VSS sg13_hv_nmos w=1.32u l=0.45u
X2 puf0.tail en VSS VSS sg13_hv_nmos w=1.32u l=0.45u
X3 puf0.P en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X4 puf0.N en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X5 puf0.P en puf0.N VDD sg13_hv_pmos w=0.76u l=0.45u
X6 puf1.P puf1.N puf1.tail VSS sg13_hv_nmos w=1.32u l=0.45u
X7 puf1.N puf1.P puf1.tail VSS sg13_hv_nmos w=1.32u l=0.45u
X8 puf1.tail en VSS VSS sg13_hv_nmos w=1.32u l=0.45u
X9 puf1.P en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X10 puf1.N en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X11 puf1.P en puf1.N VDD sg13_hv_pmos w=0.76u l=0.45u
X12 puf2.P puf2.N puf2.tail VSS sg13_hv_nmos w=1.32u l=0.45u
X13 puf2.N puf2.P puf2.tail VSS sg13_hv_nmos w=1.32u l=0.45u
X14 puf2.tail en VSS VSS sg13_hv_nmos w=1.32u l=0.45u
X15 puf2.P en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X16 puf2.N en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X17 puf2.P en puf2.N VDD sg13_hv_pmos w=0.76u l=0.45u
X18 puf3.P puf3.N puf3.tail VSS sg13_hv_nmos w=1.32u l=0.45u
X19 puf3.N puf3.P puf3.tail VSS sg13_hv_nmos w=1.32u l=0.45u
X20 puf3.tail en VSS VSS sg13_hv_nmos w=1.32u l=0.45u
X21 puf3.P en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X22 puf3.N en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X23 puf3.P en puf3.N VDD sg13_hv_pmos w=0.76u l=0.45u
X24 nand0.Y a VDD VDD sg13_hv_pmos w=1.135u l=0.45u
X25 nand0.Y b VDD VDD sg13_hv_pmos w=1.135u l=0.45u
X26 nand0.Y a nand0.N VSS sg13_hv_nmos w=1.32u l=0.45u
X27 nand0.N b VSS VSS sg13_hv_nmos w=1.32u l=0.45u
C0 puf0.P puf0.N 12a
C1 puf0.P VDD 0.21034f
C2 puf0.P VSS 0.14421f
C3 puf0.P en 51.2a
C4 puf0.N VDD 0.21034f
C5 puf0.N VSS 0.14421f
C6 puf0.N en 51.2a
C7 puf0.tail VSS 0.10564f
C8 puf1.P puf1.N 12a
C9 puf1.P VDD 0.21034f
C10 puf1.P VSS 0.14421f
C11 puf1.P en 51.2a
C12 puf1.N VDD 0.21034f
C13 puf1.N VSS 0.14421f
C14 puf1.N en 51.2a
C15 puf1.tail VSS 0.10564f
C16 puf2.P puf2.N 12a
C17 puf2.P VDD 0.21034f
C18 puf2.P VSS 0.14421f
C19 puf2.P en 51.2a
C20 puf2.N VDD 0.21034f
C21 puf2.N VSS 0.14421f
C22 puf2.N en 51.2a
C23 puf2.tail VSS 0.10564f
C24 puf3.P puf3.N 12a
C25 puf3.P VDD 0.21034f
C26 puf3.P VSS 0.14421f
C27 puf3.P en 51.2a
C28 puf3.N VDD 0.21034f
C29 puf3.N VSS 0.14421f
C30 puf3.N en 51.2a
C31 puf3.tail VSS 0.10564f
C32 nand0.N VSS 42.7a
C33 nand0.Y VSS 0.2653f
C34 nand0.Y a 61.3a
C35 puf0.P puf1.N 2a
C36 puf0.N puf1.P 2a
C37 en VSS 1.873f
C38 VDD VSS 4.21f
.ends zi_puf_block
.end
