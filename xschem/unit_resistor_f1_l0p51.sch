v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit resistor segment, 1 finger of res_high_po_5p73, l = 0.51 um} -160 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=SUB}
C {iopin.sym} -160 -80 0 0 {name=p1 lab=A}
C {iopin.sym} -160 -60 0 0 {name=p2 lab=B}
C {iopin.sym} -160 -40 0 0 {name=p3 lab=SUB}
