v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RING dir=inout}
T {RING} -55 -16 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=NWELL dir=inout}
T {NWELL} -55 4 0 0 0.2 0.2 {}
T {@symname} -60 35 0 0 0.2 0.2 {}
T {@name} -60 -50 0 0 0.2 0.2 {}
