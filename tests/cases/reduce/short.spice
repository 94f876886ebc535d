* two resistors each side of the short size of 0.1 Ohm, on a pinned chain
.subckt short VSSD G1 G2 G3
X0 VSSD_t1 G1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VSSD_t2 G2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 VSSD_t3 G3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 VSSD VSSD_t1 0.099
R1 VSSD_t1 VSSD_t2 0.101
R2 VSSD_t2 VSSD_t3 7
C0 VSSD_t3 G3 1f
.ends
