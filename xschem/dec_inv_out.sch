v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decoder output driver, nfet 2 um, pfet 5 um in two fingers} -160 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP1
L=0.15
W=5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -60 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l4 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN1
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
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 60 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {ipin.sym} -140 -80 0 0 {name=p1 lab=A}
C {opin.sym} -140 -60 0 0 {name=p2 lab=Y}
C {iopin.sym} -140 -40 0 0 {name=p3 lab=VDD}
C {iopin.sym} -140 -20 0 0 {name=p4 lab=VSS}
