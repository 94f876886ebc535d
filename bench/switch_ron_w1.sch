v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 um tap switch on-resistance: gate at vdd, body at 0 V, 1 uA from drain to source held at vcm and at vrefp} -200 -260 0 0 0.3 0.3 {}
T {1 uA drops 1 mV to 4 mV across the 1 um channel, below 1 % of the level and the overdrive, and far above the junction leakage} -200 -230 0 0 0.25 0.25 {}
C {xschem/tap_switch_w1_l0p15.sym} 200 0 0 0 {name=xmid}
C {lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=d_mid}
C {lab_pin.sym} 120 -10 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 10 0 0 {name=l3 sig_type=std_logic lab=s_mid}
C {lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {xschem/tap_switch_w1_l0p15.sym} 200 160 0 0 {name=xtop}
C {lab_pin.sym} 120 130 0 0 {name=l5 sig_type=std_logic lab=d_top}
C {lab_pin.sym} 120 150 0 0 {name=l6 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 170 0 0 {name=l7 sig_type=std_logic lab=s_top}
C {lab_pin.sym} 120 190 0 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} -240 0 0 0 {name=VG value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -240 -30 0 0 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} -240 30 0 0 {name=l10 sig_type=std_logic lab=0}
C {isource.sym} 0 0 0 0 {name=IMID value=1u}
C {lab_pin.sym} 0 -30 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 30 0 0 {name=l12 sig_type=std_logic lab=d_mid}
C {vsource.sym} -80 0 0 0 {name=VMID value=\{vcm\} savecurrent=false}
C {lab_pin.sym} -80 -30 0 0 {name=l13 sig_type=std_logic lab=s_mid}
C {lab_pin.sym} -80 30 0 0 {name=l14 sig_type=std_logic lab=0}
C {isource.sym} 0 160 0 0 {name=ITOP value=1u}
C {lab_pin.sym} 0 130 0 0 {name=l15 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 190 0 0 {name=l16 sig_type=std_logic lab=d_top}
C {vsource.sym} -80 160 0 0 {name=VTOP value=\{vrefp\} savecurrent=false}
C {lab_pin.sym} -80 130 0 0 {name=l17 sig_type=std_logic lab=s_top}
C {lab_pin.sym} -80 190 0 0 {name=l18 sig_type=std_logic lab=0}
C {code_shown.sym} -200 260 0 0 {name=control only_toplevel=false value="
.control
op
let ron_025_ohm = (v(d_mid) - v(s_mid)) / 1e-6
let ron_050_ohm = (v(d_top) - v(s_top)) / 1e-6
echo ron_025_ohm = $&ron_025_ohm
echo ron_050_ohm = $&ron_050_ohm
.endc
"}
