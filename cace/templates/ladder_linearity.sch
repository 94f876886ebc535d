v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder linearity: every tap at the operating point with the idle selection, and the ladder current} -400 -420 0 0 0.35 0.35 {}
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
* Only the vectors that are read are kept, as in the tap plan
save vrefn xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15 xdut.t16 xdut.t17 xdut.t18 xdut.t19 xdut.t20 xdut.t21 xdut.t22 xdut.t23 xdut.t24 xdut.t25 xdut.t26 xdut.t27 xdut.t28 xdut.t29 xdut.t30 xdut.t31 xdut.t32 xdut.t33 xdut.t34 xdut.t35 xdut.t36 xdut.t37 xdut.t38 xdut.t39 xdut.t40 xdut.t41 xdut.t42 xdut.t43 xdut.t44 xdut.t45 xdut.t46 xdut.t47 xdut.t48 xdut.t49 xdut.t50 xdut.t51 xdut.t52 xdut.t53 xdut.t54 xdut.t55 xdut.t56 xdut.t57 xdut.t58 xdut.t59 xdut.t60 xdut.t61 xdut.t62 xdut.t63 xdut.t64 xdut.t65 xdut.t66 xdut.t67 xdut.t68 xdut.t69 xdut.t70 xdut.t71 xdut.t72 xdut.t73 xdut.t74 xdut.t75 xdut.t76 xdut.t77 xdut.t78 xdut.t79 xdut.t80 xdut.t81 xdut.t82 xdut.t83 xdut.t84 xdut.t85 xdut.t86 xdut.t87 xdut.t88 xdut.t89 xdut.t90 xdut.t91 xdut.t92 xdut.t93 xdut.t94 xdut.t95 xdut.t96 xdut.t97 xdut.t98 xdut.t99 xdut.t100 xdut.t101 xdut.t102 xdut.t103 xdut.t104 xdut.t105 xdut.t106 xdut.t107 xdut.t108 xdut.t109 xdut.t110 xdut.t111 xdut.t112 xdut.t113 xdut.t114 xdut.t115 xdut.t116 xdut.t117 xdut.t118 xdut.t119 xdut.t120 xdut.t121 xdut.t122 xdut.t123 xdut.t124 xdut.t125 xdut.t126 xdut.t127 vrefp vvrefp#branch
op
let tap = v(vrefn)
echo \\"0 $&tap\\" > taps.txt
* A line for each tap, because a loop over the taps took 14 s a run on the extracted ladder
let tap = v(xdut.t1)
echo \\"1 $&tap\\" >> taps.txt
let tap = v(xdut.t2)
echo \\"2 $&tap\\" >> taps.txt
let tap = v(xdut.t3)
echo \\"3 $&tap\\" >> taps.txt
let tap = v(xdut.t4)
echo \\"4 $&tap\\" >> taps.txt
let tap = v(xdut.t5)
echo \\"5 $&tap\\" >> taps.txt
let tap = v(xdut.t6)
echo \\"6 $&tap\\" >> taps.txt
let tap = v(xdut.t7)
echo \\"7 $&tap\\" >> taps.txt
let tap = v(xdut.t8)
echo \\"8 $&tap\\" >> taps.txt
let tap = v(xdut.t9)
echo \\"9 $&tap\\" >> taps.txt
let tap = v(xdut.t10)
echo \\"10 $&tap\\" >> taps.txt
let tap = v(xdut.t11)
echo \\"11 $&tap\\" >> taps.txt
let tap = v(xdut.t12)
echo \\"12 $&tap\\" >> taps.txt
let tap = v(xdut.t13)
echo \\"13 $&tap\\" >> taps.txt
let tap = v(xdut.t14)
echo \\"14 $&tap\\" >> taps.txt
let tap = v(xdut.t15)
echo \\"15 $&tap\\" >> taps.txt
let tap = v(xdut.t16)
echo \\"16 $&tap\\" >> taps.txt
let tap = v(xdut.t17)
echo \\"17 $&tap\\" >> taps.txt
let tap = v(xdut.t18)
echo \\"18 $&tap\\" >> taps.txt
let tap = v(xdut.t19)
echo \\"19 $&tap\\" >> taps.txt
let tap = v(xdut.t20)
echo \\"20 $&tap\\" >> taps.txt
let tap = v(xdut.t21)
echo \\"21 $&tap\\" >> taps.txt
let tap = v(xdut.t22)
echo \\"22 $&tap\\" >> taps.txt
let tap = v(xdut.t23)
echo \\"23 $&tap\\" >> taps.txt
let tap = v(xdut.t24)
echo \\"24 $&tap\\" >> taps.txt
let tap = v(xdut.t25)
echo \\"25 $&tap\\" >> taps.txt
let tap = v(xdut.t26)
echo \\"26 $&tap\\" >> taps.txt
let tap = v(xdut.t27)
echo \\"27 $&tap\\" >> taps.txt
let tap = v(xdut.t28)
echo \\"28 $&tap\\" >> taps.txt
let tap = v(xdut.t29)
echo \\"29 $&tap\\" >> taps.txt
let tap = v(xdut.t30)
echo \\"30 $&tap\\" >> taps.txt
let tap = v(xdut.t31)
echo \\"31 $&tap\\" >> taps.txt
let tap = v(xdut.t32)
echo \\"32 $&tap\\" >> taps.txt
let tap = v(xdut.t33)
echo \\"33 $&tap\\" >> taps.txt
let tap = v(xdut.t34)
echo \\"34 $&tap\\" >> taps.txt
let tap = v(xdut.t35)
echo \\"35 $&tap\\" >> taps.txt
let tap = v(xdut.t36)
echo \\"36 $&tap\\" >> taps.txt
let tap = v(xdut.t37)
echo \\"37 $&tap\\" >> taps.txt
let tap = v(xdut.t38)
echo \\"38 $&tap\\" >> taps.txt
let tap = v(xdut.t39)
echo \\"39 $&tap\\" >> taps.txt
let tap = v(xdut.t40)
echo \\"40 $&tap\\" >> taps.txt
let tap = v(xdut.t41)
echo \\"41 $&tap\\" >> taps.txt
let tap = v(xdut.t42)
echo \\"42 $&tap\\" >> taps.txt
let tap = v(xdut.t43)
echo \\"43 $&tap\\" >> taps.txt
let tap = v(xdut.t44)
echo \\"44 $&tap\\" >> taps.txt
let tap = v(xdut.t45)
echo \\"45 $&tap\\" >> taps.txt
let tap = v(xdut.t46)
echo \\"46 $&tap\\" >> taps.txt
let tap = v(xdut.t47)
echo \\"47 $&tap\\" >> taps.txt
let tap = v(xdut.t48)
echo \\"48 $&tap\\" >> taps.txt
let tap = v(xdut.t49)
echo \\"49 $&tap\\" >> taps.txt
let tap = v(xdut.t50)
echo \\"50 $&tap\\" >> taps.txt
let tap = v(xdut.t51)
echo \\"51 $&tap\\" >> taps.txt
let tap = v(xdut.t52)
echo \\"52 $&tap\\" >> taps.txt
let tap = v(xdut.t53)
echo \\"53 $&tap\\" >> taps.txt
let tap = v(xdut.t54)
echo \\"54 $&tap\\" >> taps.txt
let tap = v(xdut.t55)
echo \\"55 $&tap\\" >> taps.txt
let tap = v(xdut.t56)
echo \\"56 $&tap\\" >> taps.txt
let tap = v(xdut.t57)
echo \\"57 $&tap\\" >> taps.txt
let tap = v(xdut.t58)
echo \\"58 $&tap\\" >> taps.txt
let tap = v(xdut.t59)
echo \\"59 $&tap\\" >> taps.txt
let tap = v(xdut.t60)
echo \\"60 $&tap\\" >> taps.txt
let tap = v(xdut.t61)
echo \\"61 $&tap\\" >> taps.txt
let tap = v(xdut.t62)
echo \\"62 $&tap\\" >> taps.txt
let tap = v(xdut.t63)
echo \\"63 $&tap\\" >> taps.txt
let tap = v(xdut.t64)
echo \\"64 $&tap\\" >> taps.txt
let tap = v(xdut.t65)
echo \\"65 $&tap\\" >> taps.txt
let tap = v(xdut.t66)
echo \\"66 $&tap\\" >> taps.txt
let tap = v(xdut.t67)
echo \\"67 $&tap\\" >> taps.txt
let tap = v(xdut.t68)
echo \\"68 $&tap\\" >> taps.txt
let tap = v(xdut.t69)
echo \\"69 $&tap\\" >> taps.txt
let tap = v(xdut.t70)
echo \\"70 $&tap\\" >> taps.txt
let tap = v(xdut.t71)
echo \\"71 $&tap\\" >> taps.txt
let tap = v(xdut.t72)
echo \\"72 $&tap\\" >> taps.txt
let tap = v(xdut.t73)
echo \\"73 $&tap\\" >> taps.txt
let tap = v(xdut.t74)
echo \\"74 $&tap\\" >> taps.txt
let tap = v(xdut.t75)
echo \\"75 $&tap\\" >> taps.txt
let tap = v(xdut.t76)
echo \\"76 $&tap\\" >> taps.txt
let tap = v(xdut.t77)
echo \\"77 $&tap\\" >> taps.txt
let tap = v(xdut.t78)
echo \\"78 $&tap\\" >> taps.txt
let tap = v(xdut.t79)
echo \\"79 $&tap\\" >> taps.txt
let tap = v(xdut.t80)
echo \\"80 $&tap\\" >> taps.txt
let tap = v(xdut.t81)
echo \\"81 $&tap\\" >> taps.txt
let tap = v(xdut.t82)
echo \\"82 $&tap\\" >> taps.txt
let tap = v(xdut.t83)
echo \\"83 $&tap\\" >> taps.txt
let tap = v(xdut.t84)
echo \\"84 $&tap\\" >> taps.txt
let tap = v(xdut.t85)
echo \\"85 $&tap\\" >> taps.txt
let tap = v(xdut.t86)
echo \\"86 $&tap\\" >> taps.txt
let tap = v(xdut.t87)
echo \\"87 $&tap\\" >> taps.txt
let tap = v(xdut.t88)
echo \\"88 $&tap\\" >> taps.txt
let tap = v(xdut.t89)
echo \\"89 $&tap\\" >> taps.txt
let tap = v(xdut.t90)
echo \\"90 $&tap\\" >> taps.txt
let tap = v(xdut.t91)
echo \\"91 $&tap\\" >> taps.txt
let tap = v(xdut.t92)
echo \\"92 $&tap\\" >> taps.txt
let tap = v(xdut.t93)
echo \\"93 $&tap\\" >> taps.txt
let tap = v(xdut.t94)
echo \\"94 $&tap\\" >> taps.txt
let tap = v(xdut.t95)
echo \\"95 $&tap\\" >> taps.txt
let tap = v(xdut.t96)
echo \\"96 $&tap\\" >> taps.txt
let tap = v(xdut.t97)
echo \\"97 $&tap\\" >> taps.txt
let tap = v(xdut.t98)
echo \\"98 $&tap\\" >> taps.txt
let tap = v(xdut.t99)
echo \\"99 $&tap\\" >> taps.txt
let tap = v(xdut.t100)
echo \\"100 $&tap\\" >> taps.txt
let tap = v(xdut.t101)
echo \\"101 $&tap\\" >> taps.txt
let tap = v(xdut.t102)
echo \\"102 $&tap\\" >> taps.txt
let tap = v(xdut.t103)
echo \\"103 $&tap\\" >> taps.txt
let tap = v(xdut.t104)
echo \\"104 $&tap\\" >> taps.txt
let tap = v(xdut.t105)
echo \\"105 $&tap\\" >> taps.txt
let tap = v(xdut.t106)
echo \\"106 $&tap\\" >> taps.txt
let tap = v(xdut.t107)
echo \\"107 $&tap\\" >> taps.txt
let tap = v(xdut.t108)
echo \\"108 $&tap\\" >> taps.txt
let tap = v(xdut.t109)
echo \\"109 $&tap\\" >> taps.txt
let tap = v(xdut.t110)
echo \\"110 $&tap\\" >> taps.txt
let tap = v(xdut.t111)
echo \\"111 $&tap\\" >> taps.txt
let tap = v(xdut.t112)
echo \\"112 $&tap\\" >> taps.txt
let tap = v(xdut.t113)
echo \\"113 $&tap\\" >> taps.txt
let tap = v(xdut.t114)
echo \\"114 $&tap\\" >> taps.txt
let tap = v(xdut.t115)
echo \\"115 $&tap\\" >> taps.txt
let tap = v(xdut.t116)
echo \\"116 $&tap\\" >> taps.txt
let tap = v(xdut.t117)
echo \\"117 $&tap\\" >> taps.txt
let tap = v(xdut.t118)
echo \\"118 $&tap\\" >> taps.txt
let tap = v(xdut.t119)
echo \\"119 $&tap\\" >> taps.txt
let tap = v(xdut.t120)
echo \\"120 $&tap\\" >> taps.txt
let tap = v(xdut.t121)
echo \\"121 $&tap\\" >> taps.txt
let tap = v(xdut.t122)
echo \\"122 $&tap\\" >> taps.txt
let tap = v(xdut.t123)
echo \\"123 $&tap\\" >> taps.txt
let tap = v(xdut.t124)
echo \\"124 $&tap\\" >> taps.txt
let tap = v(xdut.t125)
echo \\"125 $&tap\\" >> taps.txt
let tap = v(xdut.t126)
echo \\"126 $&tap\\" >> taps.txt
let tap = v(xdut.t127)
echo \\"127 $&tap\\" >> taps.txt
let tap = v(vrefp)
echo \\"128 $&tap\\" >> taps.txt
let ladder_ma = -1000 * i(vvrefp)
echo ladder_ma = $&ladder_ma
echo ladder_ma = $&ladder_ma >> deck_figures.txt
shell tclsh CACE\{root\}/cace/results.tcl linearity CACE\{filename\}_CACE\{N\}.data inl_lsb dnl_lsb ladder_ma
.endc
"}
T {CACE template written by cace/templates.tcl from bench/ladder_linearity.sch} -400 -500 0 0 0.3 0.3 {}
C {code_shown.sym} -400 -700 0 0 {name=cace only_toplevel=false value="
.include CACE\{root\}/build/cace/models/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option seed=CACE\{seed\}
.option klu noopiter itl2=15
.param vdd=CACE\{vdd\} vrefp=CACE\{vrefp\} vcm=CACE\{vcm\} cref=CACE\{cref\} catt=CACE\{catt\} rsource=CACE\{rsource\}
"}
