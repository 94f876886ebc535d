v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guard ring around 20 um x 20 um, p+ ring 0.6 um wide, n-well ring over deep n-well} -160 -140 0 0 0.3 0.3 {}
T {The ring holds no device. RING taps the isolated p-well, NWELL biases the deep n-well.} -160 -110 0 0 0.2 0.2 {}
C {iopin.sym} -160 -60 0 0 {name=p1 lab=RING}
C {iopin.sym} -160 -40 0 0 {name=p2 lab=NWELL}
