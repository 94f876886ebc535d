v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three-input NAND, nfet 2 um, pfet 1.5 um. A drives the nfet next to Y} -160 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPA
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -60 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -90 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 -60 0 0 {name=MPB
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 -60 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 -90 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -60 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=MPC
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 -60 0 0 {name=l10 sig_type=std_logic lab=C}
C {lab_pin.sym} 460 -90 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -60 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNA
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 60 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 90 0 1 {name=l15 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 220 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=MNB
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l17 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 180 180 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 210 0 1 {name=l19 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 220 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNC
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l21 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 180 300 0 0 {name=l22 sig_type=std_logic lab=C}
C {lab_pin.sym} 220 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {ipin.sym} -140 -80 0 0 {name=p1 lab=A}
C {ipin.sym} -140 -60 0 0 {name=p2 lab=B}
C {ipin.sym} -140 -40 0 0 {name=p3 lab=C}
C {opin.sym} -140 -20 0 0 {name=p4 lab=Y}
C {iopin.sym} -140 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -140 20 0 0 {name=p6 lab=VSS}
