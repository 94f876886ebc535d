v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {attenuator bandwidth: an AC sweep of every state} -900 -480 0 0 0.35 0.35 {}
T {Each state swept from 1e6 Hz to 1e10 Hz at 40 points a decade, 1 V ac differential at the sources.} -900 -440 0 0 0.25 0.25 {}
T {The -3 dB frequency of a state is taken against its own gain at the first point.} -900 -415 0 0 0.25 0.25 {}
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
ac dec 40 1e6 1e10
let response = mag(v(outp) - v(outn))
wrdata bandwidth_0.txt response
alterparam a2level = 0
alterparam a1level = 0
alterparam a0level = $high
reset
ac dec 40 1e6 1e10
let response = mag(v(outp) - v(outn))
wrdata bandwidth_1.txt response
alterparam a2level = 0
alterparam a1level = $high
alterparam a0level = 0
reset
ac dec 40 1e6 1e10
let response = mag(v(outp) - v(outn))
wrdata bandwidth_2.txt response
alterparam a2level = 0
alterparam a1level = $high
alterparam a0level = $high
reset
ac dec 40 1e6 1e10
let response = mag(v(outp) - v(outn))
wrdata bandwidth_3.txt response
alterparam a2level = $high
alterparam a1level = 0
alterparam a0level = 0
reset
ac dec 40 1e6 1e10
let response = mag(v(outp) - v(outn))
wrdata bandwidth_4.txt response
alterparam a2level = $high
alterparam a1level = 0
alterparam a0level = $high
reset
ac dec 40 1e6 1e10
let response = mag(v(outp) - v(outn))
wrdata bandwidth_5.txt response
alterparam a2level = $high
alterparam a1level = $high
alterparam a0level = 0
reset
ac dec 40 1e6 1e10
let response = mag(v(outp) - v(outn))
wrdata bandwidth_6.txt response
alterparam a2level = $high
alterparam a1level = $high
alterparam a0level = $high
reset
ac dec 40 1e6 1e10
let response = mag(v(outp) - v(outn))
wrdata bandwidth_7.txt response
shell tclsh CACE\{root\}/cace/results.tcl bandwidth CACE\{filename\}_CACE\{N\}.data bandwidth_mhz bandwidth_0_mhz bandwidth_1_mhz bandwidth_2_mhz bandwidth_3_mhz bandwidth_4_mhz bandwidth_5_mhz bandwidth_6_mhz bandwidth_7_mhz
.endc"}
T {CACE template written by cace/templates.tcl from bench/attenuator_bandwidth.sch} -400 -500 0 0 0.3 0.3 {}
C {code_shown.sym} -400 -700 0 0 {name=cace only_toplevel=false value="
.include CACE\{root\}/build/cace/models/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option seed=CACE\{seed\}
.param vdd=CACE\{vdd\} vrefp=CACE\{vrefp\} vcm=CACE\{vcm\} cref=CACE\{cref\} catt=CACE\{catt\} rsource=CACE\{rsource\}
"}
