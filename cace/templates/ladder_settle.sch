v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder settle: three conversions (codes 0, 63 and 31), every cycle 8 ns, all four buses switching} -400 -420 0 0 0.35 0.35 {}
C {ladder.sym} 400 0 0 0 {name=xdut}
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
T {The conversions hold the largest swing on each bus in each direction (cycle 4 into the next cycle 1) and the step into tap 64 (cycle 3 into cycle 4, code 31).} -400 -380 0 0 0.25 0.25 {}
T {Bits change with the cycle that resolves them: B7 B6 at cycle 2, B5 B4 at cycle 3, B3 B2 at cycle 4. Code edges are 100 ps ramps at 8 ns to 96 ns.} -400 -355 0 0 0.25 0.25 {}
C {code_shown.sym} -400 300 0 0 {name=stimulus only_toplevel=false value="
VVDDD vddd 0 \{vdd\}
VP2 p2 0 PWL(0 0 8n 0 8.1n \{vdd\} 16n \{vdd\} 16.1n 0 40n 0 40.1n \{vdd\} 48n \{vdd\} 48.1n 0 72n 0 72.1n \{vdd\} 80n \{vdd\} 80.1n 0)
VP3 p3 0 PWL(0 0 16n 0 16.1n \{vdd\} 24n \{vdd\} 24.1n 0 48n 0 48.1n \{vdd\} 56n \{vdd\} 56.1n 0 80n 0 80.1n \{vdd\} 88n \{vdd\} 88.1n 0)
VP4 p4 0 PWL(0 0 24n 0 24.1n \{vdd\} 32n \{vdd\} 32.1n 0 56n 0 56.1n \{vdd\} 64n \{vdd\} 64.1n 0 88n 0 88.1n \{vdd\} 96n \{vdd\} 96.1n 0)
VB7 b7 0 PWL(0 0 40n 0 40.1n \{vdd\} 72n \{vdd\} 72.1n 0)
VB6 b6 0 PWL(0 0 40n 0 40.1n \{vdd\})
VB5 b5 0 PWL(0 0 48n 0 48.1n \{vdd\})
VB4 b4 0 PWL(0 0 48n 0 48.1n \{vdd\})
VB3 b3 0 PWL(0 0 56n 0 56.1n \{vdd\})
VB2 b2 0 PWL(0 0 56n 0 56.1n \{vdd\})
.control
* Only the buses are kept, which takes about 0.2 GB and 5 % off a run of
* the extracted ladder and leaves the waveform the same to the last digit
save vrlp vrhp vrln vrhn
tran 80p 104n 0 80p
let t = 8.05e-9
echo \\"0 $&t\\" > edges.txt
let k = 1
while k < 12
  let t = 8.05e-9 + 8e-9 * k
  echo \\"$&k $&t\\" >> edges.txt
  let k = k + 1
end
wrdata wave.txt v(vrlp) v(vrhp) v(vrln) v(vrhn)
shell tclsh CACE\{root\}/cace/results.tcl settle CACE\{filename\}_CACE\{N\}.data settle_ns
.endc
"}
T {CACE template written by cace/templates.tcl from bench/ladder_settle.sch} -400 -500 0 0 0.3 0.3 {}
C {code_shown.sym} -400 -700 0 0 {name=cace only_toplevel=false value="
.include CACE\{root\}/build/cace/models/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option seed=CACE\{seed\}
.option klu noopiter itl2=15
.param vdd=CACE\{vdd\} vrefp=CACE\{vrefp\} vcm=CACE\{vcm\} cref=CACE\{cref\} catt=CACE\{catt\} rsource=CACE\{rsource\}
"}
