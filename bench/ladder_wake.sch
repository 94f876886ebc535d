v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder wake-up: buses start at 0 V with VDDD off, VDDD comes up at 1 ns and the idle selection charges them} -400 -420 0 0 0.35 0.35 {}
C {xschem/ladder.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 320 -180 0 0 {name=ld0 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 320 -160 0 0 {name=ld1 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 320 -140 0 0 {name=ld2 sig_type=std_logic lab=vrhp}
C {lab_pin.sym} 320 -120 0 0 {name=ld3 sig_type=std_logic lab=vrlp}
C {lab_pin.sym} 320 -100 0 0 {name=ld4 sig_type=std_logic lab=vrhn}
C {lab_pin.sym} 320 -80 0 0 {name=ld5 sig_type=std_logic lab=vrln}
C {lab_pin.sym} 320 -60 0 0 {name=ld6 sig_type=std_logic lab=p2}
C {lab_pin.sym} 320 -40 0 0 {name=ld7 sig_type=std_logic lab=p3}
C {lab_pin.sym} 320 -20 0 0 {name=ld8 sig_type=std_logic lab=p4}
C {lab_pin.sym} 320 0 0 0 {name=ld9 sig_type=std_logic lab=b7}
C {lab_pin.sym} 320 20 0 0 {name=ld10 sig_type=std_logic lab=b6}
C {lab_pin.sym} 320 40 0 0 {name=ld11 sig_type=std_logic lab=b5}
C {lab_pin.sym} 320 60 0 0 {name=ld12 sig_type=std_logic lab=b4}
C {lab_pin.sym} 320 80 0 0 {name=ld13 sig_type=std_logic lab=b3}
C {lab_pin.sym} 320 100 0 0 {name=ld14 sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 120 0 0 {name=ld15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 320 140 0 0 {name=ld16 sig_type=std_logic lab=0}
C {lab_pin.sym} 320 160 0 0 {name=ld17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 180 0 0 {name=ld18 sig_type=std_logic lab=0}
C {vsource.sym} -400 0 0 0 {name=VVREFP value=\{vrefp\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=ls1 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -400 30 0 0 {name=ls2 sig_type=std_logic lab=0}
C {vsource.sym} -300 0 0 0 {name=VVREFN value=0 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=ls3 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -300 30 0 0 {name=ls4 sig_type=std_logic lab=0}
C {vsource.sym} -200 0 0 0 {name=VVDDA value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=ls5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -200 30 0 0 {name=ls6 sig_type=std_logic lab=0}
C {capa.sym} 700 -140 0 0 {name=CRH m=1 value=\{cref\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 -170 0 0 {name=lc1 sig_type=std_logic lab=vrhp}
C {lab_pin.sym} 700 -110 0 0 {name=lc2 sig_type=std_logic lab=0}
C {capa.sym} 800 -140 0 0 {name=CRL m=1 value=\{cref\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -170 0 0 {name=lc3 sig_type=std_logic lab=vrlp}
C {lab_pin.sym} 800 -110 0 0 {name=lc4 sig_type=std_logic lab=0}
C {capa.sym} 900 -140 0 0 {name=CNH m=1 value=\{cref\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -170 0 0 {name=lc5 sig_type=std_logic lab=vrhn}
C {lab_pin.sym} 900 -110 0 0 {name=lc6 sig_type=std_logic lab=0}
C {capa.sym} 1000 -140 0 0 {name=CNL m=1 value=\{cref\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 -170 0 0 {name=lc7 sig_type=std_logic lab=vrln}
C {lab_pin.sym} 1000 -110 0 0 {name=lc8 sig_type=std_logic lab=0}
C {code_shown.sym} -400 300 0 0 {name=stimulus only_toplevel=false value="
VVDDD vddd 0 PWL(0 0 1n 0 1.1n \{vdd\})
VP2 p2 0 0
VP3 p3 0 0
VP4 p4 0 0
VB7 b7 0 0
VB6 b6 0 0
VB5 b5 0 0
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
.ic v(vrlp)=0 v(vrhp)=0 v(vrln)=0 v(vrhn)=0
.control
* Only the buses are kept, as in the settle bench; the waveform is the same
* to the last digit
save vrlp vrhp vrln vrhn
tran 50p 20n 0 50p
let t = 1.05e-9
echo \\"0 $&t\\" > edges.txt
wrdata wave.txt v(vrlp) v(vrhp) v(vrln) v(vrhn)
.endc
"}
