v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {matched pair of unit resistors (4 fingers of res_high_po_5p73, l = 0.51 um) in ABBA order, two units a device, one shorted dummy at each end} -160 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RD0[3:0]
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=la0 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 0 30 0 0 {name=lb0 sig_type=std_logic lab=SUB}
C {lab_pin.sym} -20 0 0 0 {name=ls0 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 0 0 0 {name=RA1[3:0]
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 -30 0 0 {name=la1 sig_type=std_logic lab=A1}
C {lab_pin.sym} 120 30 0 0 {name=lb1 sig_type=std_logic lab=B1}
C {lab_pin.sym} 100 0 0 0 {name=ls1 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 0 0 0 {name=RB1[3:0]
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=la2 sig_type=std_logic lab=A2}
C {lab_pin.sym} 240 30 0 0 {name=lb2 sig_type=std_logic lab=B2}
C {lab_pin.sym} 220 0 0 0 {name=ls2 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 0 0 0 {name=RB2[3:0]
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 -30 0 0 {name=la3 sig_type=std_logic lab=A2}
C {lab_pin.sym} 360 30 0 0 {name=lb3 sig_type=std_logic lab=B2}
C {lab_pin.sym} 340 0 0 0 {name=ls3 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 480 0 0 0 {name=RA2[3:0]
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=la4 sig_type=std_logic lab=A1}
C {lab_pin.sym} 480 30 0 0 {name=lb4 sig_type=std_logic lab=B1}
C {lab_pin.sym} 460 0 0 0 {name=ls4 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 0 0 0 {name=RD5[3:0]
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=la5 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 600 30 0 0 {name=lb5 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 580 0 0 0 {name=ls5 sig_type=std_logic lab=SUB}
C {iopin.sym} -160 -120 0 0 {name=p1 lab=A1}
C {iopin.sym} -160 -100 0 0 {name=p2 lab=B1}
C {iopin.sym} -160 -80 0 0 {name=p3 lab=A2}
C {iopin.sym} -160 -60 0 0 {name=p4 lab=B2}
C {iopin.sym} -160 -40 0 0 {name=p5 lab=SUB}
