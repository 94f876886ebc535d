v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row of 8 unit resistors (1 finger of res_high_po_5p73, l = 0.51 um) with one shorted dummy at each end} -160 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RD0
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=la0 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 0 30 0 0 {name=lb0 sig_type=std_logic lab=SUB}
C {lab_pin.sym} -20 0 0 0 {name=ls0 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 0 0 0 {name=R1
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 -30 0 0 {name=la1 sig_type=std_logic lab=A1}
C {lab_pin.sym} 120 30 0 0 {name=lb1 sig_type=std_logic lab=B1}
C {lab_pin.sym} 100 0 0 0 {name=ls1 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 0 0 0 {name=R2
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=la2 sig_type=std_logic lab=A2}
C {lab_pin.sym} 240 30 0 0 {name=lb2 sig_type=std_logic lab=B2}
C {lab_pin.sym} 220 0 0 0 {name=ls2 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 360 0 0 0 {name=R3
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 -30 0 0 {name=la3 sig_type=std_logic lab=A3}
C {lab_pin.sym} 360 30 0 0 {name=lb3 sig_type=std_logic lab=B3}
C {lab_pin.sym} 340 0 0 0 {name=ls3 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 480 0 0 0 {name=R4
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=la4 sig_type=std_logic lab=A4}
C {lab_pin.sym} 480 30 0 0 {name=lb4 sig_type=std_logic lab=B4}
C {lab_pin.sym} 460 0 0 0 {name=ls4 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 0 0 0 {name=R5
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=la5 sig_type=std_logic lab=A5}
C {lab_pin.sym} 600 30 0 0 {name=lb5 sig_type=std_logic lab=B5}
C {lab_pin.sym} 580 0 0 0 {name=ls5 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 0 0 0 {name=R6
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=la6 sig_type=std_logic lab=A6}
C {lab_pin.sym} 720 30 0 0 {name=lb6 sig_type=std_logic lab=B6}
C {lab_pin.sym} 700 0 0 0 {name=ls6 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 0 0 0 {name=R7
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=la7 sig_type=std_logic lab=A7}
C {lab_pin.sym} 840 30 0 0 {name=lb7 sig_type=std_logic lab=B7}
C {lab_pin.sym} 820 0 0 0 {name=ls7 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 0 0 0 {name=R8
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=la8 sig_type=std_logic lab=A8}
C {lab_pin.sym} 960 30 0 0 {name=lb8 sig_type=std_logic lab=B8}
C {lab_pin.sym} 940 0 0 0 {name=ls8 sig_type=std_logic lab=SUB}
C {sky130_fd_pr/res_high_po_5p73.sym} 1080 0 0 0 {name=RD9
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -30 0 0 {name=la9 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 1080 30 0 0 {name=lb9 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 1060 0 0 0 {name=ls9 sig_type=std_logic lab=SUB}
C {iopin.sym} -160 -120 0 0 {name=p1 lab=A1}
C {iopin.sym} -160 -100 0 0 {name=p2 lab=B1}
C {iopin.sym} -160 -80 0 0 {name=p3 lab=A2}
C {iopin.sym} -160 -60 0 0 {name=p4 lab=B2}
C {iopin.sym} -160 -40 0 0 {name=p5 lab=A3}
C {iopin.sym} -160 -20 0 0 {name=p6 lab=B3}
C {iopin.sym} -160 0 0 0 {name=p7 lab=A4}
C {iopin.sym} -160 20 0 0 {name=p8 lab=B4}
C {iopin.sym} -160 40 0 0 {name=p9 lab=A5}
C {iopin.sym} -60 -120 0 0 {name=p10 lab=B5}
C {iopin.sym} -60 -100 0 0 {name=p11 lab=A6}
C {iopin.sym} -60 -80 0 0 {name=p12 lab=B6}
C {iopin.sym} -60 -60 0 0 {name=p13 lab=A7}
C {iopin.sym} -60 -40 0 0 {name=p14 lab=B7}
C {iopin.sym} -60 -20 0 0 {name=p15 lab=A8}
C {iopin.sym} -60 0 0 0 {name=p16 lab=B8}
C {iopin.sym} -60 20 0 0 {name=p17 lab=SUB}
