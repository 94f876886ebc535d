v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder tap plan: every code of every cycle at the operating point} -400 -420 0 0 0.35 0.35 {}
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
T {Cycle 1 (idle), then every code of cycles 2, 3 and 4 with the bits that the cycle has resolved. The figure library compares the four outputs and the three differential thresholds with the tap plan.} -400 -380 0 0 0.25 0.25 {}
T {Each cycle sweeps its two lowest bits in one DC sweep and sets the bits above them by alter, so that four states share an analysis. Every analysis after the first sets the extracted ladder up again (about 6.5 s), as a reset did. A sweep point does not converge from the last one under KLU and is solved from the start, by gmin stepping with the configuration's options. Values that outlive a plot are kept in shell variables.} -400 -355 0 0 0.25 0.25 {}
C {code_shown.sym} -400 300 0 0 {name=stimulus only_toplevel=false value="
VVDDD vddd 0 \{vdd\}
VP2 p2 0 0
VP3 p3 0 0
VP4 p4 0 0
VB7 b7 0 0
VB6 b6 0 0
VB5 b5 0 0
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
.control
* Only the vectors that the plan reads are kept, because each let and echo
* took about 40 ms with all 21,860 nodes of the extracted ladder saved
save vddd vrefp vrlp vrhp vrln vrhn
op
let value = v(vddd)
set high = \\"$&value\\"
let value = v(vrefp)
echo \\"vrefp $&value\\" > plan.txt
let a = v(vrlp)
let b = v(vrhp)
let c = v(vrln)
let d = v(vrhn)
echo \\"1 0 $&a $&b $&c $&d\\" >> plan.txt
foreach cycle 2 3 4
  if $cycle = 2
    set count = 1
    set shift = 16
    set inner = vb6
    set outer = vb7
  end
  if $cycle = 3
    set count = 4
    set shift = 4
    set inner = vb4
    set outer = vb5
  end
  if $cycle = 4
    set count = 16
    set shift = 1
    set inner = vb2
    set outer = vb3
  end
  let level = ($cycle = 2) * $high
  alter vp2 dc = $&level
  let level = ($cycle = 3) * $high
  alter vp3 dc = $&level
  let level = ($cycle = 4) * $high
  alter vp4 dc = $&level
  foreach top 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $top < $count
      let full = 4 * $top * $shift
      let level = (floor(full / 32) - 2 * floor(full / 64)) * $high
      alter vb7 dc = $&level
      let level = (floor(full / 16) - 2 * floor(full / 32)) * $high
      alter vb6 dc = $&level
      let level = (floor(full / 8) - 2 * floor(full / 16)) * $high
      alter vb5 dc = $&level
      let level = (floor(full / 4) - 2 * floor(full / 8)) * $high
      alter vb4 dc = $&level
      let level = (floor(full / 2) - 2 * floor(full / 4)) * $high
      alter vb3 dc = $&level
      let level = (full - 2 * floor(full / 2)) * $high
      alter vb2 dc = $&level
      dc $inner 0 $high $high $outer 0 $high $high
      foreach point 0 1 2 3
        let code = 4 * $top + $point
        let a = v(vrlp)[$point]
        let b = v(vrhp)[$point]
        let c = v(vrln)[$point]
        let d = v(vrhn)[$point]
        echo \\"$cycle $&code $&a $&b $&c $&d\\" >> plan.txt
      end
    end
  end
end
.endc
"}
