* an inner node with its capacitance, strongly joined to the other side
.subckt strongest_swapped VDDD VSSD A B
X0 VDDD_t1 A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VDDD_t2 B VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 VDDD_t1 VDDD_n1 9
R1 VDDD_n1 VDDD_t2 1
R2 VDDD VDDD_t1 5
C0 VDDD_n1 A 3f
.ends
