v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=fine7}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=fine6}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=fine5}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=fine4}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=fine3}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=fine2}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=fine1}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=fine0}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=out}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=vdda}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=vssa}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R1 w=1e-6 l=38.71e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=tap16}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R2 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=tap16}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=tap15}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R3 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=tap15}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=tap14}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R4 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l7 lab=tap14}
C {lab_pin.sym} 0 330 0 0 {name=l8 lab=tap13}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R5 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=tap13}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=tap12}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R6 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l11 lab=tap12}
C {lab_pin.sym} 0 530 0 0 {name=l12 lab=tap11}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R7 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l13 lab=tap11}
C {lab_pin.sym} 0 630 0 0 {name=l14 lab=tap10}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=R8 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l15 lab=tap10}
C {lab_pin.sym} 0 730 0 0 {name=l16 lab=tap9}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R9 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l17 lab=tap9}
C {lab_pin.sym} 0 830 0 0 {name=l18 lab=tap8}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=R10 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l19 lab=tap8}
C {lab_pin.sym} 0 930 0 0 {name=l20 lab=tap7}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R11 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l21 lab=tap7}
C {lab_pin.sym} 0 1030 0 0 {name=l22 lab=tap6}
C {sg13g2_pr/rhigh.sym} 0 1100 0 0 {name=R12 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l23 lab=tap6}
C {lab_pin.sym} 0 1130 0 0 {name=l24 lab=tap5}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R13 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l25 lab=tap5}
C {lab_pin.sym} 0 1230 0 0 {name=l26 lab=tap4}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=R14 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l27 lab=tap4}
C {lab_pin.sym} 0 1330 0 0 {name=l28 lab=tap3}
C {sg13g2_pr/rhigh.sym} 0 1400 0 0 {name=R15 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l29 lab=tap3}
C {lab_pin.sym} 0 1430 0 0 {name=l30 lab=tap2}
C {sg13g2_pr/rhigh.sym} 0 1500 0 0 {name=R16 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l31 lab=tap2}
C {lab_pin.sym} 0 1530 0 0 {name=l32 lab=tap1}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=R17 w=1e-6 l=1.2106e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l33 lab=tap1}
C {lab_pin.sym} 0 1630 0 0 {name=l34 lab=tap0}
C {sg13g2_pr/rhigh.sym} 0 1800 0 0 {name=R18 w=1e-6 l=10.475e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l35 lab=tap0}
C {lab_pin.sym} 0 1830 0 0 {name=l36 lab=vssa}
T {first string of 100 kohm for 12 uA (55k top, 16 segments of 1.875k, 15k bottom)} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l37 lab=tap0}
C {lab_pin.sym} 280 0 0 0 {name=l38 lab=fine5_n}
C {lab_pin.sym} 320 30 0 0 {name=l39 lab=even_low5_0}
C {lab_pin.sym} 320 0 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l41 lab=tap2}
C {lab_pin.sym} 280 100 0 0 {name=l42 lab=fine5}
C {lab_pin.sym} 320 130 0 0 {name=l43 lab=even_low5_0}
C {lab_pin.sym} 320 100 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l45 lab=tap4}
C {lab_pin.sym} 280 200 0 0 {name=l46 lab=fine5_n}
C {lab_pin.sym} 320 230 0 0 {name=l47 lab=even_low5_1}
C {lab_pin.sym} 320 200 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l49 lab=tap6}
C {lab_pin.sym} 280 300 0 0 {name=l50 lab=fine5}
C {lab_pin.sym} 320 330 0 0 {name=l51 lab=even_low5_1}
C {lab_pin.sym} 320 300 0 0 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l53 lab=tap8}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=fine5_n}
C {lab_pin.sym} 320 430 0 0 {name=l55 lab=even_low5_2}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l57 lab=tap10}
C {lab_pin.sym} 280 500 0 0 {name=l58 lab=fine5}
C {lab_pin.sym} 320 530 0 0 {name=l59 lab=even_low5_2}
C {lab_pin.sym} 320 500 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l61 lab=tap12}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=fine5_n}
C {lab_pin.sym} 320 630 0 0 {name=l63 lab=even_low5_3}
C {lab_pin.sym} 320 600 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l65 lab=tap14}
C {lab_pin.sym} 280 700 0 0 {name=l66 lab=fine5}
C {lab_pin.sym} 320 730 0 0 {name=l67 lab=even_low5_3}
C {lab_pin.sym} 320 700 0 0 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l69 lab=even_low5_0}
C {lab_pin.sym} 480 0 0 0 {name=l70 lab=fine6_n}
C {lab_pin.sym} 520 30 0 0 {name=l71 lab=even_low6_0}
C {lab_pin.sym} 520 0 0 0 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l73 lab=even_low5_1}
C {lab_pin.sym} 480 100 0 0 {name=l74 lab=fine6}
C {lab_pin.sym} 520 130 0 0 {name=l75 lab=even_low6_0}
C {lab_pin.sym} 520 100 0 0 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l77 lab=even_low5_2}
C {lab_pin.sym} 480 200 0 0 {name=l78 lab=fine6_n}
C {lab_pin.sym} 520 230 0 0 {name=l79 lab=even_low6_1}
C {lab_pin.sym} 520 200 0 0 {name=l80 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l81 lab=even_low5_3}
C {lab_pin.sym} 480 300 0 0 {name=l82 lab=fine6}
C {lab_pin.sym} 520 330 0 0 {name=l83 lab=even_low6_1}
C {lab_pin.sym} 520 300 0 0 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l85 lab=even_low6_0}
C {lab_pin.sym} 680 0 0 0 {name=l86 lab=fine7_n}
C {lab_pin.sym} 720 30 0 0 {name=l87 lab=even_low}
C {lab_pin.sym} 720 0 0 0 {name=l88 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l89 lab=even_low6_1}
C {lab_pin.sym} 680 100 0 0 {name=l90 lab=fine7}
C {lab_pin.sym} 720 130 0 0 {name=l91 lab=even_low}
C {lab_pin.sym} 720 100 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l93 lab=tap2}
C {lab_pin.sym} 980 0 0 0 {name=l94 lab=fine5_n}
C {lab_pin.sym} 1020 30 0 0 {name=l95 lab=even_high5_0}
C {lab_pin.sym} 1020 0 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l97 lab=tap4}
C {lab_pin.sym} 980 100 0 0 {name=l98 lab=fine5}
C {lab_pin.sym} 1020 130 0 0 {name=l99 lab=even_high5_0}
C {lab_pin.sym} 1020 100 0 0 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l101 lab=tap6}
C {lab_pin.sym} 980 200 0 0 {name=l102 lab=fine5_n}
C {lab_pin.sym} 1020 230 0 0 {name=l103 lab=even_high5_1}
C {lab_pin.sym} 1020 200 0 0 {name=l104 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l105 lab=tap8}
C {lab_pin.sym} 980 300 0 0 {name=l106 lab=fine5}
C {lab_pin.sym} 1020 330 0 0 {name=l107 lab=even_high5_1}
C {lab_pin.sym} 1020 300 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l109 lab=tap10}
C {lab_pin.sym} 980 400 0 0 {name=l110 lab=fine5_n}
C {lab_pin.sym} 1020 430 0 0 {name=l111 lab=even_high5_2}
C {lab_pin.sym} 1020 400 0 0 {name=l112 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l113 lab=tap12}
C {lab_pin.sym} 980 500 0 0 {name=l114 lab=fine5}
C {lab_pin.sym} 1020 530 0 0 {name=l115 lab=even_high5_2}
C {lab_pin.sym} 1020 500 0 0 {name=l116 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l117 lab=tap14}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=fine5_n}
C {lab_pin.sym} 1020 630 0 0 {name=l119 lab=even_high5_3}
C {lab_pin.sym} 1020 600 0 0 {name=l120 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l121 lab=tap16}
C {lab_pin.sym} 980 700 0 0 {name=l122 lab=fine5}
C {lab_pin.sym} 1020 730 0 0 {name=l123 lab=even_high5_3}
C {lab_pin.sym} 1020 700 0 0 {name=l124 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l125 lab=even_high5_0}
C {lab_pin.sym} 1180 0 0 0 {name=l126 lab=fine6_n}
C {lab_pin.sym} 1220 30 0 0 {name=l127 lab=even_high6_0}
C {lab_pin.sym} 1220 0 0 0 {name=l128 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M24 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l129 lab=even_high5_1}
C {lab_pin.sym} 1180 100 0 0 {name=l130 lab=fine6}
C {lab_pin.sym} 1220 130 0 0 {name=l131 lab=even_high6_0}
C {lab_pin.sym} 1220 100 0 0 {name=l132 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l133 lab=even_high5_2}
C {lab_pin.sym} 1180 200 0 0 {name=l134 lab=fine6_n}
C {lab_pin.sym} 1220 230 0 0 {name=l135 lab=even_high6_1}
C {lab_pin.sym} 1220 200 0 0 {name=l136 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l137 lab=even_high5_3}
C {lab_pin.sym} 1180 300 0 0 {name=l138 lab=fine6}
C {lab_pin.sym} 1220 330 0 0 {name=l139 lab=even_high6_1}
C {lab_pin.sym} 1220 300 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l141 lab=even_high6_0}
C {lab_pin.sym} 1380 0 0 0 {name=l142 lab=fine7_n}
C {lab_pin.sym} 1420 30 0 0 {name=l143 lab=even_high}
C {lab_pin.sym} 1420 0 0 0 {name=l144 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l145 lab=even_high6_1}
C {lab_pin.sym} 1380 100 0 0 {name=l146 lab=fine7}
C {lab_pin.sym} 1420 130 0 0 {name=l147 lab=even_high}
C {lab_pin.sym} 1420 100 0 0 {name=l148 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l149 lab=tap1}
C {lab_pin.sym} 1680 0 0 0 {name=l150 lab=fine5_n}
C {lab_pin.sym} 1720 30 0 0 {name=l151 lab=odd5_0}
C {lab_pin.sym} 1720 0 0 0 {name=l152 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l153 lab=tap3}
C {lab_pin.sym} 1680 100 0 0 {name=l154 lab=fine5}
C {lab_pin.sym} 1720 130 0 0 {name=l155 lab=odd5_0}
C {lab_pin.sym} 1720 100 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l157 lab=tap5}
C {lab_pin.sym} 1680 200 0 0 {name=l158 lab=fine5_n}
C {lab_pin.sym} 1720 230 0 0 {name=l159 lab=odd5_1}
C {lab_pin.sym} 1720 200 0 0 {name=l160 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l161 lab=tap7}
C {lab_pin.sym} 1680 300 0 0 {name=l162 lab=fine5}
C {lab_pin.sym} 1720 330 0 0 {name=l163 lab=odd5_1}
C {lab_pin.sym} 1720 300 0 0 {name=l164 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M33 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l165 lab=tap9}
C {lab_pin.sym} 1680 400 0 0 {name=l166 lab=fine5_n}
C {lab_pin.sym} 1720 430 0 0 {name=l167 lab=odd5_2}
C {lab_pin.sym} 1720 400 0 0 {name=l168 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=M34 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 0 {name=l169 lab=tap11}
C {lab_pin.sym} 1680 500 0 0 {name=l170 lab=fine5}
C {lab_pin.sym} 1720 530 0 0 {name=l171 lab=odd5_2}
C {lab_pin.sym} 1720 500 0 0 {name=l172 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M35 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l173 lab=tap13}
C {lab_pin.sym} 1680 600 0 0 {name=l174 lab=fine5_n}
C {lab_pin.sym} 1720 630 0 0 {name=l175 lab=odd5_3}
C {lab_pin.sym} 1720 600 0 0 {name=l176 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=M36 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 0 {name=l177 lab=tap15}
C {lab_pin.sym} 1680 700 0 0 {name=l178 lab=fine5}
C {lab_pin.sym} 1720 730 0 0 {name=l179 lab=odd5_3}
C {lab_pin.sym} 1720 700 0 0 {name=l180 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M37 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l181 lab=odd5_0}
C {lab_pin.sym} 1880 0 0 0 {name=l182 lab=fine6_n}
C {lab_pin.sym} 1920 30 0 0 {name=l183 lab=odd6_0}
C {lab_pin.sym} 1920 0 0 0 {name=l184 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=M38 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l185 lab=odd5_1}
C {lab_pin.sym} 1880 100 0 0 {name=l186 lab=fine6}
C {lab_pin.sym} 1920 130 0 0 {name=l187 lab=odd6_0}
C {lab_pin.sym} 1920 100 0 0 {name=l188 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M39 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l189 lab=odd5_2}
C {lab_pin.sym} 1880 200 0 0 {name=l190 lab=fine6_n}
C {lab_pin.sym} 1920 230 0 0 {name=l191 lab=odd6_1}
C {lab_pin.sym} 1920 200 0 0 {name=l192 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=M40 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l193 lab=odd5_3}
C {lab_pin.sym} 1880 300 0 0 {name=l194 lab=fine6}
C {lab_pin.sym} 1920 330 0 0 {name=l195 lab=odd6_1}
C {lab_pin.sym} 1920 300 0 0 {name=l196 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M41 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l197 lab=odd6_0}
C {lab_pin.sym} 2080 0 0 0 {name=l198 lab=fine7_n}
C {lab_pin.sym} 2120 30 0 0 {name=l199 lab=odd}
C {lab_pin.sym} 2120 0 0 0 {name=l200 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M42 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l201 lab=odd6_1}
C {lab_pin.sym} 2080 100 0 0 {name=l202 lab=fine7}
C {lab_pin.sym} 2120 130 0 0 {name=l203 lab=odd}
C {lab_pin.sym} 2120 100 0 0 {name=l204 lab=vssa}
T {tap trees on fine[7:5] for the lower even, upper even and odd tap of a segment} 300 -160 0 0 0.2 0.2 {}
T {L=0.5u lowers the threshold, so a 1u switch passes 0.49 V at ss_cold with under 10 kohm. Four in series at each end are small against the 1.92 Mohm second string} 300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M43 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l205 lab=even_low}
C {lab_pin.sym} 2380 0 0 0 {name=l206 lab=fine4_n}
C {lab_pin.sym} 2420 30 0 0 {name=l207 lab=low_end}
C {lab_pin.sym} 2420 0 0 0 {name=l208 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=M44 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l209 lab=odd}
C {lab_pin.sym} 2380 100 0 0 {name=l210 lab=fine4_n}
C {lab_pin.sym} 2420 130 0 0 {name=l211 lab=high_end}
C {lab_pin.sym} 2420 100 0 0 {name=l212 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M45 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l213 lab=odd}
C {lab_pin.sym} 2380 200 0 0 {name=l214 lab=fine4}
C {lab_pin.sym} 2420 230 0 0 {name=l215 lab=low_end}
C {lab_pin.sym} 2420 200 0 0 {name=l216 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M46 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l217 lab=even_high}
C {lab_pin.sym} 2380 300 0 0 {name=l218 lab=fine4}
C {lab_pin.sym} 2420 330 0 0 {name=l219 lab=high_end}
C {lab_pin.sym} 2420 300 0 0 {name=l220 lab=vssa}
T {fine4 swaps the string ends, so the odd tap is the lower end of an odd segment and the code always rises up the second string. Monotonic encoding after A Digital Readout IC with Digital Offset Canceller for Capacitive Sensors, Section III.4} 2400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 1550 0 0 {name=R19 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1520 0 0 {name=l221 lab=sub1}
C {lab_pin.sym} 2800 1580 0 0 {name=l222 lab=low_end}
C {sg13g2_pr/rhigh.sym} 2800 1450 0 0 {name=R20 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1420 0 0 {name=l223 lab=sub2}
C {lab_pin.sym} 2800 1480 0 0 {name=l224 lab=sub1}
C {sg13g2_pr/rhigh.sym} 2800 1350 0 0 {name=R21 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1320 0 0 {name=l225 lab=sub3}
C {lab_pin.sym} 2800 1380 0 0 {name=l226 lab=sub2}
C {sg13g2_pr/rhigh.sym} 2800 1250 0 0 {name=R22 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1220 0 0 {name=l227 lab=sub4}
C {lab_pin.sym} 2800 1280 0 0 {name=l228 lab=sub3}
C {sg13g2_pr/rhigh.sym} 2800 1150 0 0 {name=R23 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1120 0 0 {name=l229 lab=sub5}
C {lab_pin.sym} 2800 1180 0 0 {name=l230 lab=sub4}
C {sg13g2_pr/rhigh.sym} 2800 1050 0 0 {name=R24 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1020 0 0 {name=l231 lab=sub6}
C {lab_pin.sym} 2800 1080 0 0 {name=l232 lab=sub5}
C {sg13g2_pr/rhigh.sym} 2800 950 0 0 {name=R25 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 920 0 0 {name=l233 lab=sub7}
C {lab_pin.sym} 2800 980 0 0 {name=l234 lab=sub6}
C {sg13g2_pr/rhigh.sym} 2800 850 0 0 {name=R26 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 820 0 0 {name=l235 lab=sub8}
C {lab_pin.sym} 2800 880 0 0 {name=l236 lab=sub7}
C {sg13g2_pr/rhigh.sym} 2800 750 0 0 {name=R27 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 720 0 0 {name=l237 lab=sub9}
C {lab_pin.sym} 2800 780 0 0 {name=l238 lab=sub8}
C {sg13g2_pr/rhigh.sym} 2800 650 0 0 {name=R28 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 620 0 0 {name=l239 lab=sub10}
C {lab_pin.sym} 2800 680 0 0 {name=l240 lab=sub9}
C {sg13g2_pr/rhigh.sym} 2800 550 0 0 {name=R29 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 520 0 0 {name=l241 lab=sub11}
C {lab_pin.sym} 2800 580 0 0 {name=l242 lab=sub10}
C {sg13g2_pr/rhigh.sym} 2800 450 0 0 {name=R30 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 420 0 0 {name=l243 lab=sub12}
C {lab_pin.sym} 2800 480 0 0 {name=l244 lab=sub11}
C {sg13g2_pr/rhigh.sym} 2800 350 0 0 {name=R31 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 320 0 0 {name=l245 lab=sub13}
C {lab_pin.sym} 2800 380 0 0 {name=l246 lab=sub12}
C {sg13g2_pr/rhigh.sym} 2800 250 0 0 {name=R32 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 220 0 0 {name=l247 lab=sub14}
C {lab_pin.sym} 2800 280 0 0 {name=l248 lab=sub13}
C {sg13g2_pr/rhigh.sym} 2800 150 0 0 {name=R33 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 120 0 0 {name=l249 lab=sub15}
C {lab_pin.sym} 2800 180 0 0 {name=l250 lab=sub14}
C {sg13g2_pr/rhigh.sym} 2800 50 0 0 {name=R34 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 20 0 0 {name=l251 lab=high_end}
C {lab_pin.sym} 2800 80 0 0 {name=l252 lab=sub15}
T {second string of 16 x 120k (64 segments each), so its loading moves a first-string tap by under 0.02 LSB} 2840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=M47 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l253 lab=low_end}
C {lab_pin.sym} 3080 0 0 0 {name=l254 lab=fine0_n}
C {lab_pin.sym} 3120 30 0 0 {name=l255 lab=out0_0}
C {lab_pin.sym} 3120 0 0 0 {name=l256 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=M48 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 70 0 0 {name=l257 lab=sub1}
C {lab_pin.sym} 3080 100 0 0 {name=l258 lab=fine0}
C {lab_pin.sym} 3120 130 0 0 {name=l259 lab=out0_0}
C {lab_pin.sym} 3120 100 0 0 {name=l260 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 200 0 0 {name=M49 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 170 0 0 {name=l261 lab=sub2}
C {lab_pin.sym} 3080 200 0 0 {name=l262 lab=fine0_n}
C {lab_pin.sym} 3120 230 0 0 {name=l263 lab=out0_1}
C {lab_pin.sym} 3120 200 0 0 {name=l264 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 300 0 0 {name=M50 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 270 0 0 {name=l265 lab=sub3}
C {lab_pin.sym} 3080 300 0 0 {name=l266 lab=fine0}
C {lab_pin.sym} 3120 330 0 0 {name=l267 lab=out0_1}
C {lab_pin.sym} 3120 300 0 0 {name=l268 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 0 {name=M51 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 0 {name=l269 lab=sub4}
C {lab_pin.sym} 3080 400 0 0 {name=l270 lab=fine0_n}
C {lab_pin.sym} 3120 430 0 0 {name=l271 lab=out0_2}
C {lab_pin.sym} 3120 400 0 0 {name=l272 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 500 0 0 {name=M52 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 470 0 0 {name=l273 lab=sub5}
C {lab_pin.sym} 3080 500 0 0 {name=l274 lab=fine0}
C {lab_pin.sym} 3120 530 0 0 {name=l275 lab=out0_2}
C {lab_pin.sym} 3120 500 0 0 {name=l276 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 600 0 0 {name=M53 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 570 0 0 {name=l277 lab=sub6}
C {lab_pin.sym} 3080 600 0 0 {name=l278 lab=fine0_n}
C {lab_pin.sym} 3120 630 0 0 {name=l279 lab=out0_3}
C {lab_pin.sym} 3120 600 0 0 {name=l280 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 700 0 0 {name=M54 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 670 0 0 {name=l281 lab=sub7}
C {lab_pin.sym} 3080 700 0 0 {name=l282 lab=fine0}
C {lab_pin.sym} 3120 730 0 0 {name=l283 lab=out0_3}
C {lab_pin.sym} 3120 700 0 0 {name=l284 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 800 0 0 {name=M55 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 770 0 0 {name=l285 lab=sub8}
C {lab_pin.sym} 3080 800 0 0 {name=l286 lab=fine0_n}
C {lab_pin.sym} 3120 830 0 0 {name=l287 lab=out0_4}
C {lab_pin.sym} 3120 800 0 0 {name=l288 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 900 0 0 {name=M56 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 870 0 0 {name=l289 lab=sub9}
C {lab_pin.sym} 3080 900 0 0 {name=l290 lab=fine0}
C {lab_pin.sym} 3120 930 0 0 {name=l291 lab=out0_4}
C {lab_pin.sym} 3120 900 0 0 {name=l292 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1000 0 0 {name=M57 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 970 0 0 {name=l293 lab=sub10}
C {lab_pin.sym} 3080 1000 0 0 {name=l294 lab=fine0_n}
C {lab_pin.sym} 3120 1030 0 0 {name=l295 lab=out0_5}
C {lab_pin.sym} 3120 1000 0 0 {name=l296 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1100 0 0 {name=M58 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1070 0 0 {name=l297 lab=sub11}
C {lab_pin.sym} 3080 1100 0 0 {name=l298 lab=fine0}
C {lab_pin.sym} 3120 1130 0 0 {name=l299 lab=out0_5}
C {lab_pin.sym} 3120 1100 0 0 {name=l300 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1200 0 0 {name=M59 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1170 0 0 {name=l301 lab=sub12}
C {lab_pin.sym} 3080 1200 0 0 {name=l302 lab=fine0_n}
C {lab_pin.sym} 3120 1230 0 0 {name=l303 lab=out0_6}
C {lab_pin.sym} 3120 1200 0 0 {name=l304 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1300 0 0 {name=M60 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1270 0 0 {name=l305 lab=sub13}
C {lab_pin.sym} 3080 1300 0 0 {name=l306 lab=fine0}
C {lab_pin.sym} 3120 1330 0 0 {name=l307 lab=out0_6}
C {lab_pin.sym} 3120 1300 0 0 {name=l308 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1400 0 0 {name=M61 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1370 0 0 {name=l309 lab=sub14}
C {lab_pin.sym} 3080 1400 0 0 {name=l310 lab=fine0_n}
C {lab_pin.sym} 3120 1430 0 0 {name=l311 lab=out0_7}
C {lab_pin.sym} 3120 1400 0 0 {name=l312 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1500 0 0 {name=M62 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1470 0 0 {name=l313 lab=sub15}
C {lab_pin.sym} 3080 1500 0 0 {name=l314 lab=fine0}
C {lab_pin.sym} 3120 1530 0 0 {name=l315 lab=out0_7}
C {lab_pin.sym} 3120 1500 0 0 {name=l316 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=M63 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l317 lab=out0_0}
C {lab_pin.sym} 3280 0 0 0 {name=l318 lab=fine1_n}
C {lab_pin.sym} 3320 30 0 0 {name=l319 lab=out1_0}
C {lab_pin.sym} 3320 0 0 0 {name=l320 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 100 0 0 {name=M64 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 70 0 0 {name=l321 lab=out0_1}
C {lab_pin.sym} 3280 100 0 0 {name=l322 lab=fine1}
C {lab_pin.sym} 3320 130 0 0 {name=l323 lab=out1_0}
C {lab_pin.sym} 3320 100 0 0 {name=l324 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=M65 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 0 {name=l325 lab=out0_2}
C {lab_pin.sym} 3280 200 0 0 {name=l326 lab=fine1_n}
C {lab_pin.sym} 3320 230 0 0 {name=l327 lab=out1_1}
C {lab_pin.sym} 3320 200 0 0 {name=l328 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=M66 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 0 {name=l329 lab=out0_3}
C {lab_pin.sym} 3280 300 0 0 {name=l330 lab=fine1}
C {lab_pin.sym} 3320 330 0 0 {name=l331 lab=out1_1}
C {lab_pin.sym} 3320 300 0 0 {name=l332 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 400 0 0 {name=M67 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 0 {name=l333 lab=out0_4}
C {lab_pin.sym} 3280 400 0 0 {name=l334 lab=fine1_n}
C {lab_pin.sym} 3320 430 0 0 {name=l335 lab=out1_2}
C {lab_pin.sym} 3320 400 0 0 {name=l336 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=M68 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 0 {name=l337 lab=out0_5}
C {lab_pin.sym} 3280 500 0 0 {name=l338 lab=fine1}
C {lab_pin.sym} 3320 530 0 0 {name=l339 lab=out1_2}
C {lab_pin.sym} 3320 500 0 0 {name=l340 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 600 0 0 {name=M69 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 570 0 0 {name=l341 lab=out0_6}
C {lab_pin.sym} 3280 600 0 0 {name=l342 lab=fine1_n}
C {lab_pin.sym} 3320 630 0 0 {name=l343 lab=out1_3}
C {lab_pin.sym} 3320 600 0 0 {name=l344 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 700 0 0 {name=M70 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 670 0 0 {name=l345 lab=out0_7}
C {lab_pin.sym} 3280 700 0 0 {name=l346 lab=fine1}
C {lab_pin.sym} 3320 730 0 0 {name=l347 lab=out1_3}
C {lab_pin.sym} 3320 700 0 0 {name=l348 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=M71 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l349 lab=out1_0}
C {lab_pin.sym} 3480 0 0 0 {name=l350 lab=fine2_n}
C {lab_pin.sym} 3520 30 0 0 {name=l351 lab=out2_0}
C {lab_pin.sym} 3520 0 0 0 {name=l352 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 100 0 0 {name=M72 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 70 0 0 {name=l353 lab=out1_1}
C {lab_pin.sym} 3480 100 0 0 {name=l354 lab=fine2}
C {lab_pin.sym} 3520 130 0 0 {name=l355 lab=out2_0}
C {lab_pin.sym} 3520 100 0 0 {name=l356 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 200 0 0 {name=M73 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 0 {name=l357 lab=out1_2}
C {lab_pin.sym} 3480 200 0 0 {name=l358 lab=fine2_n}
C {lab_pin.sym} 3520 230 0 0 {name=l359 lab=out2_1}
C {lab_pin.sym} 3520 200 0 0 {name=l360 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=M74 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l361 lab=out1_3}
C {lab_pin.sym} 3480 300 0 0 {name=l362 lab=fine2}
C {lab_pin.sym} 3520 330 0 0 {name=l363 lab=out2_1}
C {lab_pin.sym} 3520 300 0 0 {name=l364 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 0 0 0 {name=M75 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 0 {name=l365 lab=out2_0}
C {lab_pin.sym} 3680 0 0 0 {name=l366 lab=fine3_n}
C {lab_pin.sym} 3720 30 0 0 {name=l367 lab=out}
C {lab_pin.sym} 3720 0 0 0 {name=l368 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 100 0 0 {name=M76 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 70 0 0 {name=l369 lab=out2_1}
C {lab_pin.sym} 3680 100 0 0 {name=l370 lab=fine3}
C {lab_pin.sym} 3720 130 0 0 {name=l371 lab=out}
C {lab_pin.sym} 3720 100 0 0 {name=l372 lab=vssa}
T {output tree on fine[3:0]. Half of its switches are on at every code and leak gate current into the 120k nodes, so they are 0.3u wide, about 30 kohm at ss_cold. Long L keeps the off leakage low at 85 C} 3100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -300 0 0 {name=C1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 2600 -330 0 0 {name=l373 lab=low_end}
C {lab_pin.sym} 2600 -270 0 0 {name=l374 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2700 -300 0 0 {name=C2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 2700 -330 0 0 {name=l375 lab=high_end}
C {lab_pin.sym} 2700 -270 0 0 {name=l376 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3900 -300 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3900 -330 0 0 {name=l377 lab=out}
C {lab_pin.sym} 3900 -270 0 0 {name=l378 lab=vssa}
T {estimated bus and output wiring} 2540 -380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4300 -600 0 0 {name=x1 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 4340 -600 0 0 {name=l379 lab=fine0_n}
C {lab_pin.sym} 4260 -600 0 0 {name=l380 lab=fine0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4300 -500 0 0 {name=x2 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 4340 -500 0 0 {name=l381 lab=fine1_n}
C {lab_pin.sym} 4260 -500 0 0 {name=l382 lab=fine1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4300 -400 0 0 {name=x3 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 4340 -400 0 0 {name=l383 lab=fine2_n}
C {lab_pin.sym} 4260 -400 0 0 {name=l384 lab=fine2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4300 -300 0 0 {name=x4 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 4340 -300 0 0 {name=l385 lab=fine3_n}
C {lab_pin.sym} 4260 -300 0 0 {name=l386 lab=fine3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4300 -200 0 0 {name=x5 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 4340 -200 0 0 {name=l387 lab=fine4_n}
C {lab_pin.sym} 4260 -200 0 0 {name=l388 lab=fine4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4300 -100 0 0 {name=x6 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 4340 -100 0 0 {name=l389 lab=fine5_n}
C {lab_pin.sym} 4260 -100 0 0 {name=l390 lab=fine5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4300 0 0 0 {name=x7 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 4340 0 0 0 {name=l391 lab=fine6_n}
C {lab_pin.sym} 4260 0 0 0 {name=l392 lab=fine6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4300 100 0 0 {name=x8 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 4340 100 0 0 {name=l393 lab=fine7_n}
C {lab_pin.sym} 4260 100 0 0 {name=l394 lab=fine7}
T {complements for the switch gates, on vdda} 4240 -700 0 0 0.2 0.2 {}
