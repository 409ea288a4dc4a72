* zi_dicetspc_1: positive-edge D flip-flop, TSPC input stage, DICE latch, C-element output
* reconstructed from the text of the TSPC-DICE paper, Section III; equaliser split into M18a and M18b
.SUBCKT zi_dicetspc_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* clock buffer for the tspc stages
MM23 clkb CLK VDD VDD sg13_hv_pmos m=1 w=0.76u l=0.45u ng=1
MM24 clkb CLK VSS VSS sg13_hv_nmos m=1 w=0.76u l=0.45u ng=1
MM25 clki clkb VDD VDD sg13_hv_pmos m=1 w=1.135u l=0.45u ng=1
MM26 clki clkb VSS VSS sg13_hv_nmos m=1 w=1.32u l=0.45u ng=1
* tspc stage 1
MM1 s1 D VDD VDD sg13_hv_pmos m=1 w=0.76u l=0.45u ng=1
MM2 x clki s1 VDD sg13_hv_pmos m=1 w=0.76u l=0.45u ng=1
MM3 x D VSS VSS sg13_hv_nmos m=1 w=0.76u l=0.45u ng=1
* tspc stage 2
MM4 y clki VDD VDD sg13_hv_pmos m=1 w=0.76u l=0.45u ng=1
MM5 y x s2 VSS sg13_hv_nmos m=1 w=0.76u l=0.45u ng=1
MM6 s2 clki VSS VSS sg13_hv_nmos m=1 w=0.76u l=0.45u ng=1
* tspc stage 3, writes nb
MM7 nb y VDD VDD sg13_hv_pmos m=1 w=6.81u l=0.45u ng=6
MM8 nb clki s3 VSS sg13_hv_nmos m=1 w=2.64u l=0.45u ng=2
MM9 s3 y VSS VSS sg13_hv_nmos m=1 w=2.64u l=0.45u ng=2
* dice latch
MM10 nb na VDD VDD sg13_hv_pmos m=1 w=0.76u l=0.45u ng=1
MM11 nb nc VSS VSS sg13_hv_nmos m=1 w=0.76u l=0.45u ng=1
MM12 na nd VDD VDD sg13_hv_pmos m=1 w=0.76u l=0.45u ng=1
MM13 na nb VSS VSS sg13_hv_nmos m=1 w=2.64u l=0.45u ng=2
MM14 nc nb VDD VDD sg13_hv_pmos m=1 w=0.76u l=0.45u ng=1
MM15 nc nd VSS VSS sg13_hv_nmos m=1 w=2.64u l=0.45u ng=2
MM16 nd nc VDD VDD sg13_hv_pmos m=1 w=0.76u l=0.45u ng=1
MM17 nd na VSS VSS sg13_hv_nmos m=1 w=0.76u l=0.45u ng=1
* equaliser
MM18a nb CLK ne VSS sg13_hv_nmos m=1 w=7.92u l=0.45u ng=6
MM18b ne CLK nd VSS sg13_hv_nmos m=1 w=7.92u l=0.45u ng=6
* c-element
MM19 s4 nb VDD VDD sg13_hv_pmos m=1 w=1.135u l=0.45u ng=1
MM20 Q nd s4 VDD sg13_hv_pmos m=1 w=1.135u l=0.45u ng=1
MM21 s5 nb VSS VSS sg13_hv_nmos m=1 w=1.32u l=0.45u ng=1
MM22 Q nd s5 VSS sg13_hv_nmos m=1 w=1.32u l=0.45u ng=1
.ENDS
