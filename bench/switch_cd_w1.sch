v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 um tap switch drain capacitance: switch off, drain and source at vcm, 1 V ac on the drain at 1 MHz} -200 -260 0 0 0.3 0.3 {}
T {gate, source and body are ac ground, so the figure holds the junction, the overlaps and the extracted wiring of the drain} -200 -230 0 0 0.25 0.25 {}
C {xschem/tap_switch_w1_l0p15.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 -10 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 120 10 0 0 {name=l3 sig_type=std_logic lab=s}
C {lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} 0 0 0 0 {name=VD value="dc \{vcm\} ac 1" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} -80 0 0 0 {name=VS value=\{vcm\} savecurrent=false}
C {lab_pin.sym} -80 -30 0 0 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} -80 30 0 0 {name=l8 sig_type=std_logic lab=0}
C {code_shown.sym} -200 80 0 0 {name=control only_toplevel=false value="
.control
ac lin 1 1e6 1e6
let cd_ff = -imag(i(vd)) / (2 * pi * 1e6) * 1e15
echo cd_ff = $&cd_ff
.endc
"}
