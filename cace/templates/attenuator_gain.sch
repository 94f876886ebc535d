v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {attenuator gain: the differential gain of every state at 1 MHz} -900 -480 0 0 0.35 0.35 {}
T {Each state at 1 MHz, 1 V ac differential at the sources, so the gain is v(outp) - v(outn) against the sources.} -900 -440 0 0 0.25 0.25 {}
T {rsource divides every state alike, so the steps do not see it.} -900 -415 0 0 0.25 0.25 {}
C {attenuator.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 320 -100 0 0 {name=ld0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -80 0 0 {name=ld1 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -60 0 0 {name=ld2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -40 0 0 {name=ld3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 -20 0 0 {name=ld4 sig_type=std_logic lab=a2}
C {lab_pin.sym} 320 0 0 0 {name=ld5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 20 0 0 {name=ld6 sig_type=std_logic lab=a0}
C {lab_pin.sym} 320 40 0 0 {name=ld7 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 320 60 0 0 {name=ld8 sig_type=std_logic lab=0}
C {lab_pin.sym} 320 80 0 0 {name=ld9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 100 0 0 {name=ld10 sig_type=std_logic lab=0}
C {code_shown.sym} -900 140 0 0 {name=stimulus only_toplevel=false value="
VVDDD vddd 0 \{vdd\}
VVDDA vdda 0 \{vdd\}
.param a2level=0 a1level=0 a0level=0
VA2 a2 0 \{a2level\}
VA1 a1 0 \{a1level\}
VA0 a0 0 \{a0level\}
VSP sp 0 dc \{vcm\} ac 0.5
VSN sn 0 dc \{vcm\} ac 0.5 180
RSP sp inp \{rsource\}
RSN sn inn \{rsource\}
CLP outp 0 \{catt\}
CLN outn 0 \{catt\}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vvddd[dc]
set high = \\"$&supply\\"
alterparam a2level = 0
alterparam a1level = 0
alterparam a0level = 0
reset
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn))
wrdata gain_0.txt gain
alterparam a2level = 0
alterparam a1level = 0
alterparam a0level = $high
reset
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn))
wrdata gain_1.txt gain
alterparam a2level = 0
alterparam a1level = $high
alterparam a0level = 0
reset
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn))
wrdata gain_2.txt gain
alterparam a2level = 0
alterparam a1level = $high
alterparam a0level = $high
reset
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn))
wrdata gain_3.txt gain
alterparam a2level = $high
alterparam a1level = 0
alterparam a0level = 0
reset
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn))
wrdata gain_4.txt gain
alterparam a2level = $high
alterparam a1level = 0
alterparam a0level = $high
reset
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn))
wrdata gain_5.txt gain
alterparam a2level = $high
alterparam a1level = $high
alterparam a0level = 0
reset
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn))
wrdata gain_6.txt gain
alterparam a2level = $high
alterparam a1level = $high
alterparam a0level = $high
reset
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn))
wrdata gain_7.txt gain
shell tclsh CACE\{root\}/cace/results.tcl gain CACE\{filename\}_CACE\{N\}.data step_error_db
.endc"}
T {CACE template written by cace/templates.tcl from bench/attenuator_gain.sch} -400 -500 0 0 0.3 0.3 {}
C {code_shown.sym} -400 -700 0 0 {name=cace only_toplevel=false value="
.include CACE\{root\}/build/cace/models/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option seed=CACE\{seed\}
.param vdd=CACE\{vdd\} vrefp=CACE\{vrefp\} vcm=CACE\{vcm\} cref=CACE\{cref\} catt=CACE\{catt\} rsource=CACE\{rsource\}
"}
