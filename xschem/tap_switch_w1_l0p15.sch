v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap switch, nfet_01v8 1 um in two fingers around a shared drain} -160 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=B}
C {iopin.sym} -160 -80 0 0 {name=p1 lab=D}
C {iopin.sym} -160 -60 0 0 {name=p2 lab=G}
C {iopin.sym} -160 -40 0 0 {name=p3 lab=S}
C {iopin.sym} -160 -20 0 0 {name=p4 lab=B}
