v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=D dir=inout}
T {D} -55 -36 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=G dir=inout}
T {G} -55 -16 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=S dir=inout}
T {S} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=B dir=inout}
T {B} -55 24 0 0 0.2 0.2 {}
T {@symname} -60 55 0 0 0.2 0.2 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
