v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -970 60 -970 {}
L 4 -60 970 60 970 {}
L 4 -60 -970 -60 970 {}
L 4 60 -970 60 970 {}
L 7 -80 -950 -60 -950 {}
B 5 -82.5 -952.5 -77.5 -947.5 {name=P2 dir=inout}
T {P2} -55 -956 0 0 0.2 0.2 {}
L 7 -80 -930 -60 -930 {}
B 5 -82.5 -932.5 -77.5 -927.5 {name=P3 dir=inout}
T {P3} -55 -936 0 0 0.2 0.2 {}
L 7 -80 -910 -60 -910 {}
B 5 -82.5 -912.5 -77.5 -907.5 {name=P4 dir=inout}
T {P4} -55 -916 0 0 0.2 0.2 {}
L 7 -80 -890 -60 -890 {}
B 5 -82.5 -892.5 -77.5 -887.5 {name=B7 dir=inout}
T {B7} -55 -896 0 0 0.2 0.2 {}
L 7 -80 -870 -60 -870 {}
B 5 -82.5 -872.5 -77.5 -867.5 {name=B6 dir=inout}
T {B6} -55 -876 0 0 0.2 0.2 {}
L 7 -80 -850 -60 -850 {}
B 5 -82.5 -852.5 -77.5 -847.5 {name=B5 dir=inout}
T {B5} -55 -856 0 0 0.2 0.2 {}
L 7 -80 -830 -60 -830 {}
B 5 -82.5 -832.5 -77.5 -827.5 {name=B4 dir=inout}
T {B4} -55 -836 0 0 0.2 0.2 {}
L 7 -80 -810 -60 -810 {}
B 5 -82.5 -812.5 -77.5 -807.5 {name=B3 dir=inout}
T {B3} -55 -816 0 0 0.2 0.2 {}
L 7 -80 -790 -60 -790 {}
B 5 -82.5 -792.5 -77.5 -787.5 {name=B2 dir=inout}
T {B2} -55 -796 0 0 0.2 0.2 {}
L 7 -80 -770 -60 -770 {}
B 5 -82.5 -772.5 -77.5 -767.5 {name=VDDD dir=inout}
T {VDDD} -55 -776 0 0 0.2 0.2 {}
L 7 -80 -750 -60 -750 {}
B 5 -82.5 -752.5 -77.5 -747.5 {name=VSSD dir=inout}
T {VSSD} -55 -756 0 0 0.2 0.2 {}
L 7 -80 -730 -60 -730 {}
B 5 -82.5 -732.5 -77.5 -727.5 {name=S1 dir=inout}
T {S1} -55 -736 0 0 0.2 0.2 {}
L 7 -80 -710 -60 -710 {}
B 5 -82.5 -712.5 -77.5 -707.5 {name=S2_0 dir=inout}
T {S2_0} -55 -716 0 0 0.2 0.2 {}
L 7 -80 -690 -60 -690 {}
B 5 -82.5 -692.5 -77.5 -687.5 {name=S2_1 dir=inout}
T {S2_1} -55 -696 0 0 0.2 0.2 {}
L 7 -80 -670 -60 -670 {}
B 5 -82.5 -672.5 -77.5 -667.5 {name=S2_2 dir=inout}
T {S2_2} -55 -676 0 0 0.2 0.2 {}
L 7 -80 -650 -60 -650 {}
B 5 -82.5 -652.5 -77.5 -647.5 {name=S2_3 dir=inout}
T {S2_3} -55 -656 0 0 0.2 0.2 {}
L 7 -80 -630 -60 -630 {}
B 5 -82.5 -632.5 -77.5 -627.5 {name=S3_0 dir=inout}
T {S3_0} -55 -636 0 0 0.2 0.2 {}
L 7 -80 -610 -60 -610 {}
B 5 -82.5 -612.5 -77.5 -607.5 {name=S3_1 dir=inout}
T {S3_1} -55 -616 0 0 0.2 0.2 {}
L 7 -80 -590 -60 -590 {}
B 5 -82.5 -592.5 -77.5 -587.5 {name=S3_2 dir=inout}
T {S3_2} -55 -596 0 0 0.2 0.2 {}
L 7 -80 -570 -60 -570 {}
B 5 -82.5 -572.5 -77.5 -567.5 {name=S3_3 dir=inout}
T {S3_3} -55 -576 0 0 0.2 0.2 {}
L 7 -80 -550 -60 -550 {}
B 5 -82.5 -552.5 -77.5 -547.5 {name=S3_4 dir=inout}
T {S3_4} -55 -556 0 0 0.2 0.2 {}
L 7 -80 -530 -60 -530 {}
B 5 -82.5 -532.5 -77.5 -527.5 {name=S3_5 dir=inout}
T {S3_5} -55 -536 0 0 0.2 0.2 {}
L 7 -80 -510 -60 -510 {}
B 5 -82.5 -512.5 -77.5 -507.5 {name=S3_6 dir=inout}
T {S3_6} -55 -516 0 0 0.2 0.2 {}
L 7 -80 -490 -60 -490 {}
B 5 -82.5 -492.5 -77.5 -487.5 {name=S3_7 dir=inout}
T {S3_7} -55 -496 0 0 0.2 0.2 {}
L 7 -80 -470 -60 -470 {}
B 5 -82.5 -472.5 -77.5 -467.5 {name=S3_8 dir=inout}
T {S3_8} -55 -476 0 0 0.2 0.2 {}
L 7 -80 -450 -60 -450 {}
B 5 -82.5 -452.5 -77.5 -447.5 {name=S3_9 dir=inout}
T {S3_9} -55 -456 0 0 0.2 0.2 {}
L 7 -80 -430 -60 -430 {}
B 5 -82.5 -432.5 -77.5 -427.5 {name=S3_10 dir=inout}
T {S3_10} -55 -436 0 0 0.2 0.2 {}
L 7 -80 -410 -60 -410 {}
B 5 -82.5 -412.5 -77.5 -407.5 {name=S3_11 dir=inout}
T {S3_11} -55 -416 0 0 0.2 0.2 {}
L 7 -80 -390 -60 -390 {}
B 5 -82.5 -392.5 -77.5 -387.5 {name=S3_12 dir=inout}
T {S3_12} -55 -396 0 0 0.2 0.2 {}
L 7 -80 -370 -60 -370 {}
B 5 -82.5 -372.5 -77.5 -367.5 {name=S3_13 dir=inout}
T {S3_13} -55 -376 0 0 0.2 0.2 {}
L 7 -80 -350 -60 -350 {}
B 5 -82.5 -352.5 -77.5 -347.5 {name=S3_14 dir=inout}
T {S3_14} -55 -356 0 0 0.2 0.2 {}
L 7 -80 -330 -60 -330 {}
B 5 -82.5 -332.5 -77.5 -327.5 {name=S3_15 dir=inout}
T {S3_15} -55 -336 0 0 0.2 0.2 {}
L 7 -80 -310 -60 -310 {}
B 5 -82.5 -312.5 -77.5 -307.5 {name=S4_0 dir=inout}
T {S4_0} -55 -316 0 0 0.2 0.2 {}
L 7 -80 -290 -60 -290 {}
B 5 -82.5 -292.5 -77.5 -287.5 {name=S4_1 dir=inout}
T {S4_1} -55 -296 0 0 0.2 0.2 {}
L 7 -80 -270 -60 -270 {}
B 5 -82.5 -272.5 -77.5 -267.5 {name=S4_2 dir=inout}
T {S4_2} -55 -276 0 0 0.2 0.2 {}
L 7 -80 -250 -60 -250 {}
B 5 -82.5 -252.5 -77.5 -247.5 {name=S4_3 dir=inout}
T {S4_3} -55 -256 0 0 0.2 0.2 {}
L 7 -80 -230 -60 -230 {}
B 5 -82.5 -232.5 -77.5 -227.5 {name=S4_4 dir=inout}
T {S4_4} -55 -236 0 0 0.2 0.2 {}
L 7 -80 -210 -60 -210 {}
B 5 -82.5 -212.5 -77.5 -207.5 {name=S4_5 dir=inout}
T {S4_5} -55 -216 0 0 0.2 0.2 {}
L 7 -80 -190 -60 -190 {}
B 5 -82.5 -192.5 -77.5 -187.5 {name=S4_6 dir=inout}
T {S4_6} -55 -196 0 0 0.2 0.2 {}
L 7 -80 -170 -60 -170 {}
B 5 -82.5 -172.5 -77.5 -167.5 {name=S4_7 dir=inout}
T {S4_7} -55 -176 0 0 0.2 0.2 {}
L 7 -80 -150 -60 -150 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=S4_8 dir=inout}
T {S4_8} -55 -156 0 0 0.2 0.2 {}
L 7 -80 -130 -60 -130 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=S4_9 dir=inout}
T {S4_9} -55 -136 0 0 0.2 0.2 {}
L 7 -80 -110 -60 -110 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=S4_10 dir=inout}
T {S4_10} -55 -116 0 0 0.2 0.2 {}
L 7 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=S4_11 dir=inout}
T {S4_11} -55 -96 0 0 0.2 0.2 {}
L 7 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=S4_12 dir=inout}
T {S4_12} -55 -76 0 0 0.2 0.2 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=S4_13 dir=inout}
T {S4_13} -55 -56 0 0 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=S4_14 dir=inout}
T {S4_14} -55 -36 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=S4_15 dir=inout}
T {S4_15} -55 -16 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=S4_16 dir=inout}
T {S4_16} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=S4_17 dir=inout}
T {S4_17} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=S4_18 dir=inout}
T {S4_18} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=S4_19 dir=inout}
T {S4_19} -55 64 0 0 0.2 0.2 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=S4_20 dir=inout}
T {S4_20} -55 84 0 0 0.2 0.2 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=S4_21 dir=inout}
T {S4_21} -55 104 0 0 0.2 0.2 {}
L 7 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=S4_22 dir=inout}
T {S4_22} -55 124 0 0 0.2 0.2 {}
L 7 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=S4_23 dir=inout}
T {S4_23} -55 144 0 0 0.2 0.2 {}
L 7 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=S4_24 dir=inout}
T {S4_24} -55 164 0 0 0.2 0.2 {}
L 7 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=S4_25 dir=inout}
T {S4_25} -55 184 0 0 0.2 0.2 {}
L 7 -80 210 -60 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=S4_26 dir=inout}
T {S4_26} -55 204 0 0 0.2 0.2 {}
L 7 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=S4_27 dir=inout}
T {S4_27} -55 224 0 0 0.2 0.2 {}
L 7 -80 250 -60 250 {}
B 5 -82.5 247.5 -77.5 252.5 {name=S4_28 dir=inout}
T {S4_28} -55 244 0 0 0.2 0.2 {}
L 7 -80 270 -60 270 {}
B 5 -82.5 267.5 -77.5 272.5 {name=S4_29 dir=inout}
T {S4_29} -55 264 0 0 0.2 0.2 {}
L 7 -80 290 -60 290 {}
B 5 -82.5 287.5 -77.5 292.5 {name=S4_30 dir=inout}
T {S4_30} -55 284 0 0 0.2 0.2 {}
L 7 -80 310 -60 310 {}
B 5 -82.5 307.5 -77.5 312.5 {name=S4_31 dir=inout}
T {S4_31} -55 304 0 0 0.2 0.2 {}
L 7 -80 330 -60 330 {}
B 5 -82.5 327.5 -77.5 332.5 {name=S4_32 dir=inout}
T {S4_32} -55 324 0 0 0.2 0.2 {}
L 7 -80 350 -60 350 {}
B 5 -82.5 347.5 -77.5 352.5 {name=S4_33 dir=inout}
T {S4_33} -55 344 0 0 0.2 0.2 {}
L 7 -80 370 -60 370 {}
B 5 -82.5 367.5 -77.5 372.5 {name=S4_34 dir=inout}
T {S4_34} -55 364 0 0 0.2 0.2 {}
L 7 -80 390 -60 390 {}
B 5 -82.5 387.5 -77.5 392.5 {name=S4_35 dir=inout}
T {S4_35} -55 384 0 0 0.2 0.2 {}
L 7 -80 410 -60 410 {}
B 5 -82.5 407.5 -77.5 412.5 {name=S4_36 dir=inout}
T {S4_36} -55 404 0 0 0.2 0.2 {}
L 7 -80 430 -60 430 {}
B 5 -82.5 427.5 -77.5 432.5 {name=S4_37 dir=inout}
T {S4_37} -55 424 0 0 0.2 0.2 {}
L 7 -80 450 -60 450 {}
B 5 -82.5 447.5 -77.5 452.5 {name=S4_38 dir=inout}
T {S4_38} -55 444 0 0 0.2 0.2 {}
L 7 -80 470 -60 470 {}
B 5 -82.5 467.5 -77.5 472.5 {name=S4_39 dir=inout}
T {S4_39} -55 464 0 0 0.2 0.2 {}
L 7 -80 490 -60 490 {}
B 5 -82.5 487.5 -77.5 492.5 {name=S4_40 dir=inout}
T {S4_40} -55 484 0 0 0.2 0.2 {}
L 7 -80 510 -60 510 {}
B 5 -82.5 507.5 -77.5 512.5 {name=S4_41 dir=inout}
T {S4_41} -55 504 0 0 0.2 0.2 {}
L 7 -80 530 -60 530 {}
B 5 -82.5 527.5 -77.5 532.5 {name=S4_42 dir=inout}
T {S4_42} -55 524 0 0 0.2 0.2 {}
L 7 -80 550 -60 550 {}
B 5 -82.5 547.5 -77.5 552.5 {name=S4_43 dir=inout}
T {S4_43} -55 544 0 0 0.2 0.2 {}
L 7 -80 570 -60 570 {}
B 5 -82.5 567.5 -77.5 572.5 {name=S4_44 dir=inout}
T {S4_44} -55 564 0 0 0.2 0.2 {}
L 7 -80 590 -60 590 {}
B 5 -82.5 587.5 -77.5 592.5 {name=S4_45 dir=inout}
T {S4_45} -55 584 0 0 0.2 0.2 {}
L 7 -80 610 -60 610 {}
B 5 -82.5 607.5 -77.5 612.5 {name=S4_46 dir=inout}
T {S4_46} -55 604 0 0 0.2 0.2 {}
L 7 -80 630 -60 630 {}
B 5 -82.5 627.5 -77.5 632.5 {name=S4_47 dir=inout}
T {S4_47} -55 624 0 0 0.2 0.2 {}
L 7 -80 650 -60 650 {}
B 5 -82.5 647.5 -77.5 652.5 {name=S4_48 dir=inout}
T {S4_48} -55 644 0 0 0.2 0.2 {}
L 7 -80 670 -60 670 {}
B 5 -82.5 667.5 -77.5 672.5 {name=S4_49 dir=inout}
T {S4_49} -55 664 0 0 0.2 0.2 {}
L 7 -80 690 -60 690 {}
B 5 -82.5 687.5 -77.5 692.5 {name=S4_50 dir=inout}
T {S4_50} -55 684 0 0 0.2 0.2 {}
L 7 -80 710 -60 710 {}
B 5 -82.5 707.5 -77.5 712.5 {name=S4_51 dir=inout}
T {S4_51} -55 704 0 0 0.2 0.2 {}
L 7 -80 730 -60 730 {}
B 5 -82.5 727.5 -77.5 732.5 {name=S4_52 dir=inout}
T {S4_52} -55 724 0 0 0.2 0.2 {}
L 7 -80 750 -60 750 {}
B 5 -82.5 747.5 -77.5 752.5 {name=S4_53 dir=inout}
T {S4_53} -55 744 0 0 0.2 0.2 {}
L 7 -80 770 -60 770 {}
B 5 -82.5 767.5 -77.5 772.5 {name=S4_54 dir=inout}
T {S4_54} -55 764 0 0 0.2 0.2 {}
L 7 -80 790 -60 790 {}
B 5 -82.5 787.5 -77.5 792.5 {name=S4_55 dir=inout}
T {S4_55} -55 784 0 0 0.2 0.2 {}
L 7 -80 810 -60 810 {}
B 5 -82.5 807.5 -77.5 812.5 {name=S4_56 dir=inout}
T {S4_56} -55 804 0 0 0.2 0.2 {}
L 7 -80 830 -60 830 {}
B 5 -82.5 827.5 -77.5 832.5 {name=S4_57 dir=inout}
T {S4_57} -55 824 0 0 0.2 0.2 {}
L 7 -80 850 -60 850 {}
B 5 -82.5 847.5 -77.5 852.5 {name=S4_58 dir=inout}
T {S4_58} -55 844 0 0 0.2 0.2 {}
L 7 -80 870 -60 870 {}
B 5 -82.5 867.5 -77.5 872.5 {name=S4_59 dir=inout}
T {S4_59} -55 864 0 0 0.2 0.2 {}
L 7 -80 890 -60 890 {}
B 5 -82.5 887.5 -77.5 892.5 {name=S4_60 dir=inout}
T {S4_60} -55 884 0 0 0.2 0.2 {}
L 7 -80 910 -60 910 {}
B 5 -82.5 907.5 -77.5 912.5 {name=S4_61 dir=inout}
T {S4_61} -55 904 0 0 0.2 0.2 {}
L 7 -80 930 -60 930 {}
B 5 -82.5 927.5 -77.5 932.5 {name=S4_62 dir=inout}
T {S4_62} -55 924 0 0 0.2 0.2 {}
L 7 -80 950 -60 950 {}
B 5 -82.5 947.5 -77.5 952.5 {name=S4_63 dir=inout}
T {S4_63} -55 944 0 0 0.2 0.2 {}
T {@symname} -60 975 0 0 0.2 0.2 {}
T {@name} -60 -990 0 0 0.2 0.2 {}
