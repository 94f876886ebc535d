* a plate of VSSD over two cells of 2 um, one of them holding a pin
.subckt cells VSSD G1
X0 VSSD_t1 G1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 VSSD VSSD_n1 1
R1 VSSD_n1 VSSD_n2 3
R2 VSSD_n2 VSSD_n3 3
R3 VSSD_n3 VSSD_n1 3
R4 VSSD_n3 VSSD_n4 3
R5 VSSD_n4 VSSD_n5 3
R6 VSSD_n5 VSSD_n6 3
R7 VSSD_n6 VSSD_n4 3
R8 VSSD_n5 VSSD_t1 3
C0 VSSD_n2 G1 1f
C1 VSSD_n6 G1 1f
.ends
