v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder supply: a 100 mV step on VDDD, up and down, landing 0 ns to 4 ns after the code edge; VRHP sampled 5 ns after the edge} -400 -420 0 0 0.35 0.35 {}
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
T {The code edge at 2 ns takes cycle 3 (code 7, VRHP on tap 62) into cycle 4 (code 31, VRHP on tap 64, the largest Thevenin resistance). Every run is compared with the same run without the step.} -400 -380 0 0 0.25 0.25 {}
T {Every run makes a new plot, so values that outlive one are kept in shell variables.} -400 -355 0 0 0.25 0.25 {}
C {code_shown.sym} -400 300 0 0 {name=stimulus only_toplevel=false value="
.param land=0 dv=0
VVDDD vddd 0 PWL(0 \{vdd\} \{2.05e-9 + land * 1e-9\} \{vdd\} \{2.15e-9 + land * 1e-9\} \{vdd + dv\})
VP2 p2 0 0
VP3 p3 0 PWL(0 \{vdd\} 2n \{vdd\} 2.1n 0)
VP4 p4 0 PWL(0 0 2n 0 2.1n \{vdd\})
VB7 b7 0 0
VB6 b6 0 \{vdd\}
VB5 b5 0 \{vdd\}
VB4 b4 0 \{vdd\}
VB3 b3 0 PWL(0 0 2n 0 2.1n \{vdd\})
VB2 b2 0 PWL(0 0 2n 0 2.1n \{vdd\})
.control
alterparam dv = 0
reset
tran 100p 7.1n 0 100p
meas tran sample find v(vrhp) at=7.05n
set reference = \\"$&sample\\"
let value = v(vrefp)[0]
echo \\"vrefp $&value\\" > supply.txt
foreach landing 0 1 2 3 4
  foreach direction -1 1
    alterparam land = $landing
    if $direction < 0
      alterparam dv = -0.1
    else
      alterparam dv = 0.1
    end
    reset
    tran 100p 7.1n 0 100p
    meas tran sample find v(vrhp) at=7.05n
    echo \\"$landing $direction $&sample $reference\\" >> supply.txt
  end
end
.endc
"}
