v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder output resistance: -1 uA and 1 uA into VRHP with tap 96, 64 and 128 selected} -400 -420 0 0 0.35 0.35 {}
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
T {Tap 96 is VRHP in cycle 1, tap 64 in cycle 4 at code 31 and tap 128 in cycle 4 at code 63.} -400 -380 0 0 0.25 0.25 {}
T {Each selection is set by alterparam and reset and takes one DC sweep of the probe current, whose second point goes on from the first. On the extracted ladder an operating point after alter took several times as long as one after reset.} -400 -355 0 0 0.25 0.25 {}
C {code_shown.sym} -400 300 0 0 {name=stimulus only_toplevel=false value="
VVDDD vddd 0 \{vdd\}
IPROBE 0 vrhp 0
.param p4level=0 b7level=0 b6level=0 b5level=0 b4level=0 b3level=0 b2level=0
VP2 p2 0 0
VP3 p3 0 0
VP4 p4 0 \{p4level\}
VB7 b7 0 \{b7level\}
VB6 b6 0 \{b6level\}
VB5 b5 0 \{b5level\}
VB4 b4 0 \{b4level\}
VB3 b3 0 \{b3level\}
VB2 b2 0 \{b2level\}
.control
let value = @vvddd[dc]
set high = \\"$&value\\"
foreach tap 96 64 128
  if $tap = 64
    alterparam p4level = $high
    alterparam b6level = $high
    alterparam b5level = $high
    alterparam b4level = $high
    alterparam b3level = $high
    alterparam b2level = $high
  end
  if $tap = 128
    alterparam b7level = $high
  end
  reset
  dc iprobe -1e-6 1e-6 2e-6
  let first = v(vrhp)[0]
  let second = v(vrhp)[1]
  if $tap = 96
    echo \\"$tap -1e-6 $&first 1e-6 $&second\\" > rout.txt
  else
    echo \\"$tap -1e-6 $&first 1e-6 $&second\\" >> rout.txt
  end
end
.endc
"}
