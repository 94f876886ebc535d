v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 7 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=INP dir=inout}
T {INP} -55 -106 0 0 0.2 0.2 {}
L 7 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=INN dir=inout}
T {INN} -55 -86 0 0 0.2 0.2 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=OUTP dir=inout}
T {OUTP} -55 -66 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=OUTN dir=inout}
T {OUTN} -55 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A2 dir=inout}
T {A2} -55 -26 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A1 dir=inout}
T {A1} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=A0 dir=inout}
T {A0} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDDD dir=inout}
T {VDDD} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSSD dir=inout}
T {VSSD} -55 54 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VDDA dir=inout}
T {VDDA} -55 74 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VSSA dir=inout}
T {VSSA} -55 94 0 0 0.2 0.2 {}
T {step attenuator} -55 -160 0 0 0.2 0.2 {}
T {@symname} -60 125 0 0 0.2 0.2 {}
T {@name} -60 -140 0 0 0.2 0.2 {}
