* flat extraction with coupling, four zi_puf_1, xpuf2 loaded by 15 aF more on P
.subckt zi_puf_block en a b q[0] q[1] q[2] q[3] VDD VSS
X0 xpuf0/P xpuf0/N xpuf0/tail VSS sg13_hv_nmos w=1.32u l=0.45u
X1 xpuf0/N xpuf0/P xpuf0/tail VSS sg13_hv_nmos w=1.32u l=0.45u
X2 xpuf0/tail en VSS VSS sg13_hv_nmos w=1.32u l=0.45u
X3 xpuf0/P en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X4 xpuf0/N en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X5 xpuf0/P en xpuf0/N VDD sg13_hv_pmos w=0.76u l=0.45u
X6 xpuf1/P xpuf1/N xpuf1/tail VSS sg13_hv_nmos w=1.32u l=0.45u
X7 xpuf1/N xpuf1/P xpuf1/tail VSS sg13_hv_nmos w=1.32u l=0.45u
X8 xpuf1/tail en VSS VSS sg13_hv_nmos w=1.32u l=0.45u
X9 xpuf1/P en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X10 xpuf1/N en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X11 xpuf1/P en xpuf1/N VDD sg13_hv_pmos w=0.76u l=0.45u
X12 xpuf2/P xpuf2/N xpuf2/tail VSS sg13_hv_nmos w=1.32u l=0.45u
X13 xpuf2/N xpuf2/P xpuf2/tail VSS sg13_hv_nmos w=1.32u l=0.45u
X14 xpuf2/tail en VSS VSS sg13_hv_nmos w=1.32u l=0.45u
X15 xpuf2/P en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X16 xpuf2/N en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X17 xpuf2/P en xpuf2/N VDD sg13_hv_pmos w=0.76u l=0.45u
X18 xpuf3/P xpuf3/N xpuf3/tail VSS sg13_hv_nmos w=1.32u l=0.45u
X19 xpuf3/N xpuf3/P xpuf3/tail VSS sg13_hv_nmos w=1.32u l=0.45u
X20 xpuf3/tail en VSS VSS sg13_hv_nmos w=1.32u l=0.45u
X21 xpuf3/P en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X22 xpuf3/N en VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X23 xpuf3/P en xpuf3/N VDD sg13_hv_pmos w=0.76u l=0.45u
X24 xnand0/Y a VDD VDD sg13_hv_pmos w=1.135u l=0.45u
X25 xnand0/Y b VDD VDD sg13_hv_pmos w=1.135u l=0.45u
X26 xnand0/Y a xnand0/N VSS sg13_hv_nmos w=1.32u l=0.45u
X27 xnand0/N b VSS VSS sg13_hv_nmos w=1.32u l=0.45u
C0 xpuf0/P xpuf0/N 12a
C1 xpuf0/P VDD 0.21034f
C2 xpuf0/P VSS 0.14421f
C3 xpuf0/P en 51.2a
C4 xpuf0/N VDD 0.21034f
C5 xpuf0/N VSS 0.14421f
C6 xpuf0/N en 51.2a
C7 xpuf0/tail VSS 0.10564f
C8 xpuf1/P xpuf1/N 12a
C9 xpuf1/P VDD 0.21034f
C10 xpuf1/P VSS 0.14421f
C11 xpuf1/P en 51.2a
C12 xpuf1/N VDD 0.21034f
C13 xpuf1/N VSS 0.14421f
C14 xpuf1/N en 51.2a
C15 xpuf1/tail VSS 0.10564f
C16 xpuf2/P xpuf2/N 12a
C17 xpuf2/P VDD 0.21034f
C18 xpuf2/P VSS 0.14421f
C19 xpuf2/P en 51.2a
C20 xpuf2/N VDD 0.21034f
C21 xpuf2/N VSS 0.14421f
C22 xpuf2/N en 51.2a
C23 xpuf2/tail VSS 0.10564f
C24 xpuf2/P q[2] 15a
C25 xpuf3/P xpuf3/N 12a
C26 xpuf3/P VDD 0.21034f
C27 xpuf3/P VSS 0.14421f
C28 xpuf3/P en 51.2a
C29 xpuf3/N VDD 0.21034f
C30 xpuf3/N VSS 0.14421f
C31 xpuf3/N en 51.2a
C32 xpuf3/tail VSS 0.10564f
C33 xnand0/N VSS 42.7a
C34 xnand0/Y VSS 0.2653f
C35 xnand0/Y a 61.3a
C36 xpuf0/P xpuf1/N 2a
C37 xpuf0/N xpuf1/P 2a
C38 en VSS 1.873f
C39 VDD VSS 4.21f
.ends zi_puf_block
.end
