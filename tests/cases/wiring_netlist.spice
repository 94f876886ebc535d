* three taps, two switches on VRLP and one on VRHP, written for tests/wiring_test.tcl
.subckt ladder VREFP VREFN VRHP VRLP VRHN VRLN VSSD VSSA
X0 T1 G1 VRLP_t1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 T2 G2 VRLP_t2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 VRHP G3 T3_n1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 T1 T2 VSSA sky130_fd_pr__res_high_po_5p73 l=0.51
R0 VRLP_t1 VRLP_t2 0.5
R1 VRLP_t2 VRLP 0.25
R2 G1 G1_n3 12
R3 G1_n3 G1_t4 8
C0 VRLP_t1 T1 1f
C1 VRLP_t2 VSSA 2f
C2 VRLP VRHP 0.5f
C3 VRLP_t1 G1 0.25f
C4 VRLP VSSD 0.1f
C5 VRLP_t2 XDP_P4 0.05f
C6 VRHP T3_n1 3f
C7 VRHN VSSD 1.5f
C8 VRLN VSSA 0.002p
C9 T2 VSSD 4f
C10 T3 VSSA 2.5f
C11 G2 VSSD 0.7f
C12 G3 G3 9f
C13 G3 VSSA 3f
.ends
