* a bridge on VDDD between its port and one pin, and a kept tap
.subckt bridge VDDD T1 VSSD
X0 VDDD_t1 T1_t1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 VDDD VDDD_n1 10
R1 VDDD VDDD_n2 20
R2 VDDD_n1 VDDD_t1 30
R3 VDDD_n2 VDDD_t1 40
R4 VDDD_n1 VDDD_n2 50
R5 T1 T1_n1 0.01
R6 T1_n1 T1_t1 2
C0 VDDD_n1 VSSD 1f
C1 VDDD_n2 T1_n1 2f
C2 T1_t1 VSSD 0.5f
.ends
