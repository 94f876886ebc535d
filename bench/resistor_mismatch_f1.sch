v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one-finger unit resistor mismatch: units 4 and 5 of the dummy-ended row, 100 uA each at the signal common mode, difference in percent of their mean} -200 -260 0 0 0.3 0.3 {}
T {Every other unit has both ends at the common mode, so it carries no current.} -200 -230 0 0 0.25 0.25 {}
C {xschem/row_res_f1_l0p51_n8_d1.sym} 200 0 0 0 {name=xrow}
C {lab_pin.sym} 120 -160 0 0 {name=lr0 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 -140 0 0 {name=lr1 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 -120 0 0 {name=lr2 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 -100 0 0 {name=lr3 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 -80 0 0 {name=lr4 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 -60 0 0 {name=lr5 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 -40 0 0 {name=lr6 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 -20 0 0 {name=lr7 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 0 0 0 {name=lr8 sig_type=std_logic lab=a2}
C {lab_pin.sym} 120 20 0 0 {name=lr9 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 40 0 0 {name=lr10 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 60 0 0 {name=lr11 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 80 0 0 {name=lr12 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 100 0 0 {name=lr13 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 120 0 0 {name=lr14 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 140 0 0 {name=lr15 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 160 0 0 {name=lr16 sig_type=std_logic lab=0}
C {isource.sym} 0 0 0 0 {name=I1 value=100u}
C {lab_pin.sym} 0 -30 0 0 {name=l7 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 30 0 0 {name=l8 sig_type=std_logic lab=a1}
C {isource.sym} 0 120 0 0 {name=I2 value=100u}
C {lab_pin.sym} 0 90 0 0 {name=l9 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 150 0 0 {name=l10 sig_type=std_logic lab=a2}
C {vsource.sym} -80 0 0 0 {name=V1 value=\{vcm\} savecurrent=false}
C {lab_pin.sym} -80 -30 0 0 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} -80 30 0 0 {name=l12 sig_type=std_logic lab=0}
C {code_shown.sym} -200 220 0 0 {name=control only_toplevel=false value="
.control
op
let r1 = (v(a1) - v(b)) / 100e-6
let r2 = (v(a2) - v(b)) / 100e-6
let diff_pct = 100 * (r1 - r2) / ((r1 + r2) / 2)
echo diff_pct = $&diff_pct
.endc
"}
