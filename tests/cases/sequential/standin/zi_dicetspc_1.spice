* a stand-in with the ports and inner nodes of zi_dicetspc_1, for runs that a stub answers
.subckt zi_dicetspc_1 D CLK Q VDD VSS
r1 D x 1k
r2 x y 1k
r3 y na 1k
r4 na nb 1k
r5 nb nc 1k
r6 nc nd 1k
r7 nd Q 1k
r8 CLK VSS 1k
r9 VDD VSS 1k
.ends
