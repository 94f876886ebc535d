v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {matched pair ratio: 200 uA into each device (100 uA a unit) at the signal common mode, RA/RB - 1 in percent} -200 -240 0 0 0.3 0.3 {}
C {xschem/pair_res_f4_l0p51_c2.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 120 -40 0 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 -20 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 0 0 0 {name=l3 sig_type=std_logic lab=a2}
C {lab_pin.sym} 120 20 0 0 {name=l4 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 40 0 0 {name=l5 sig_type=std_logic lab=0}
C {isource.sym} 0 0 0 0 {name=I1 value=200u}
C {lab_pin.sym} 0 -30 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 30 0 0 {name=l7 sig_type=std_logic lab=a1}
C {isource.sym} 0 120 0 0 {name=I2 value=200u}
C {lab_pin.sym} 0 90 0 0 {name=l8 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 150 0 0 {name=l9 sig_type=std_logic lab=a2}
C {vsource.sym} -80 0 0 0 {name=V1 value=\{vcm\} savecurrent=false}
C {lab_pin.sym} -80 -30 0 0 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} -80 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {code_shown.sym} -200 200 0 0 {name=control only_toplevel=false value="
.control
op
let ra = (v(a1) - v(b)) / 200e-6
let rb = (v(a2) - v(b)) / 200e-6
let ratio_pct = 100 * (ra / rb - 1)
echo ratio_pct = $&ratio_pct
.endc
"}
