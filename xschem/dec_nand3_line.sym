v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 7 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
T {A} -35 -26 0 0 0.2 0.2 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
T {B} -35 -6 0 0 0.2 0.2 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=C dir=in}
T {C} -35 14 0 0 0.2 0.2 {}
L 7 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {Y} 35 -6 0 1 0.2 0.2 {}
L 7 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {VDD} 5 -60 0 0 0.15 0.15 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 5 42 0 0 0.15 0.15 {}
T {NAND3L} -15 -36 0 0 0.2 0.2 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
