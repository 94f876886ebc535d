v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one-finger unit resistor: resistance between the strapped heads, 100 uA at the signal common mode} -200 -220 0 0 0.3 0.3 {}
C {xschem/unit_resistor_f1_l0p51.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 120 -20 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 20 0 0 {name=l3 sig_type=std_logic lab=0}
C {isource.sym} 0 0 0 0 {name=I0 value=100u}
C {lab_pin.sym} 0 -30 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=a}
C {vsource.sym} -80 0 0 0 {name=V1 value=\{vcm\} savecurrent=false}
C {lab_pin.sym} -80 -30 0 0 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} -80 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {code_shown.sym} -200 80 0 0 {name=control only_toplevel=false value="
.control
op
let r_ohm = (v(a) - v(b)) / 100e-6
echo r_ohm = $&r_ohm
.endc
"}
