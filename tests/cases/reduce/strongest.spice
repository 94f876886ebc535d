* an inner node with its capacitance, strongly joined to one side
.subckt strongest VDDD VSSD A B
X0 VDDD_t1 A VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VDDD_t2 B VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 VDDD_t1 VDDD_n1 1
R1 VDDD_n1 VDDD_t2 9
R2 VDDD VDDD_t1 5
C0 VDDD_n1 A 3f
.ends
