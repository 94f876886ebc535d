v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 -60 180 60 180 {}
L 4 -60 -180 -60 180 {}
L 4 60 -180 60 180 {}
L 7 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=A1 dir=inout}
T {A1} -55 -166 0 0 0.2 0.2 {}
L 7 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=B1 dir=inout}
T {B1} -55 -146 0 0 0.2 0.2 {}
L 7 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=A2 dir=inout}
T {A2} -55 -126 0 0 0.2 0.2 {}
L 7 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=B2 dir=inout}
T {B2} -55 -106 0 0 0.2 0.2 {}
L 7 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=A3 dir=inout}
T {A3} -55 -86 0 0 0.2 0.2 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=B3 dir=inout}
T {B3} -55 -66 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A4 dir=inout}
T {A4} -55 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B4 dir=inout}
T {B4} -55 -26 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A5 dir=inout}
T {A5} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=B5 dir=inout}
T {B5} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=A6 dir=inout}
T {A6} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=B6 dir=inout}
T {B6} -55 54 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=A7 dir=inout}
T {A7} -55 74 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=B7 dir=inout}
T {B7} -55 94 0 0 0.2 0.2 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=A8 dir=inout}
T {A8} -55 114 0 0 0.2 0.2 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=B8 dir=inout}
T {B8} -55 134 0 0 0.2 0.2 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=SUB dir=inout}
T {SUB} -55 154 0 0 0.2 0.2 {}
T {@symname} -60 185 0 0 0.2 0.2 {}
T {@name} -60 -200 0 0 0.2 0.2 {}
