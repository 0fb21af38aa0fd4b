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
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l37 lab=tap0}
C {lab_pin.sym} 280 1600 0 0 {name=l38 lab=seg0}
C {lab_pin.sym} 320 1630 0 0 {name=l39 lab=end_a}
C {lab_pin.sym} 320 1600 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l41 lab=tap1}
C {lab_pin.sym} 280 1500 0 0 {name=l42 lab=tsel1}
C {lab_pin.sym} 320 1530 0 0 {name=l43 lab=end_b}
C {lab_pin.sym} 320 1500 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l45 lab=tap2}
C {lab_pin.sym} 280 1400 0 0 {name=l46 lab=tsel2}
C {lab_pin.sym} 320 1430 0 0 {name=l47 lab=end_a}
C {lab_pin.sym} 320 1400 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l49 lab=tap3}
C {lab_pin.sym} 280 1300 0 0 {name=l50 lab=tsel3}
C {lab_pin.sym} 320 1330 0 0 {name=l51 lab=end_b}
C {lab_pin.sym} 320 1300 0 0 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l53 lab=tap4}
C {lab_pin.sym} 280 1200 0 0 {name=l54 lab=tsel4}
C {lab_pin.sym} 320 1230 0 0 {name=l55 lab=end_a}
C {lab_pin.sym} 320 1200 0 0 {name=l56 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l57 lab=tap5}
C {lab_pin.sym} 280 1100 0 0 {name=l58 lab=tsel5}
C {lab_pin.sym} 320 1130 0 0 {name=l59 lab=end_b}
C {lab_pin.sym} 320 1100 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l61 lab=tap6}
C {lab_pin.sym} 280 1000 0 0 {name=l62 lab=tsel6}
C {lab_pin.sym} 320 1030 0 0 {name=l63 lab=end_a}
C {lab_pin.sym} 320 1000 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l65 lab=tap7}
C {lab_pin.sym} 280 900 0 0 {name=l66 lab=tsel7}
C {lab_pin.sym} 320 930 0 0 {name=l67 lab=end_b}
C {lab_pin.sym} 320 900 0 0 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l69 lab=tap8}
C {lab_pin.sym} 280 800 0 0 {name=l70 lab=tsel8}
C {lab_pin.sym} 320 830 0 0 {name=l71 lab=end_a}
C {lab_pin.sym} 320 800 0 0 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l73 lab=tap9}
C {lab_pin.sym} 280 700 0 0 {name=l74 lab=tsel9}
C {lab_pin.sym} 320 730 0 0 {name=l75 lab=end_b}
C {lab_pin.sym} 320 700 0 0 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l77 lab=tap10}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=tsel10}
C {lab_pin.sym} 320 630 0 0 {name=l79 lab=end_a}
C {lab_pin.sym} 320 600 0 0 {name=l80 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l81 lab=tap11}
C {lab_pin.sym} 280 500 0 0 {name=l82 lab=tsel11}
C {lab_pin.sym} 320 530 0 0 {name=l83 lab=end_b}
C {lab_pin.sym} 320 500 0 0 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l85 lab=tap12}
C {lab_pin.sym} 280 400 0 0 {name=l86 lab=tsel12}
C {lab_pin.sym} 320 430 0 0 {name=l87 lab=end_a}
C {lab_pin.sym} 320 400 0 0 {name=l88 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l89 lab=tap13}
C {lab_pin.sym} 280 300 0 0 {name=l90 lab=tsel13}
C {lab_pin.sym} 320 330 0 0 {name=l91 lab=end_b}
C {lab_pin.sym} 320 300 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l93 lab=tap14}
C {lab_pin.sym} 280 200 0 0 {name=l94 lab=tsel14}
C {lab_pin.sym} 320 230 0 0 {name=l95 lab=end_a}
C {lab_pin.sym} 320 200 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l97 lab=tap15}
C {lab_pin.sym} 280 100 0 0 {name=l98 lab=tsel15}
C {lab_pin.sym} 320 130 0 0 {name=l99 lab=end_b}
C {lab_pin.sym} 320 100 0 0 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l101 lab=tap16}
C {lab_pin.sym} 280 0 0 0 {name=l102 lab=seg15}
C {lab_pin.sym} 320 30 0 0 {name=l103 lab=end_a}
C {lab_pin.sym} 320 0 0 0 {name=l104 lab=vssa}
T {L=0.5u lowers the threshold, so the switch passes 0.49 V at ss_cold. Each carries only 12 nA} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 1550 0 0 {name=R19 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1520 0 0 {name=l105 lab=sub1}
C {lab_pin.sym} 700 1580 0 0 {name=l106 lab=end_a}
C {sg13g2_pr/rhigh.sym} 700 1450 0 0 {name=R20 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1420 0 0 {name=l107 lab=sub2}
C {lab_pin.sym} 700 1480 0 0 {name=l108 lab=sub1}
C {sg13g2_pr/rhigh.sym} 700 1350 0 0 {name=R21 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1320 0 0 {name=l109 lab=sub3}
C {lab_pin.sym} 700 1380 0 0 {name=l110 lab=sub2}
C {sg13g2_pr/rhigh.sym} 700 1250 0 0 {name=R22 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1220 0 0 {name=l111 lab=sub4}
C {lab_pin.sym} 700 1280 0 0 {name=l112 lab=sub3}
C {sg13g2_pr/rhigh.sym} 700 1150 0 0 {name=R23 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1120 0 0 {name=l113 lab=sub5}
C {lab_pin.sym} 700 1180 0 0 {name=l114 lab=sub4}
C {sg13g2_pr/rhigh.sym} 700 1050 0 0 {name=R24 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1020 0 0 {name=l115 lab=sub6}
C {lab_pin.sym} 700 1080 0 0 {name=l116 lab=sub5}
C {sg13g2_pr/rhigh.sym} 700 950 0 0 {name=R25 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 920 0 0 {name=l117 lab=sub7}
C {lab_pin.sym} 700 980 0 0 {name=l118 lab=sub6}
C {sg13g2_pr/rhigh.sym} 700 850 0 0 {name=R26 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 820 0 0 {name=l119 lab=sub8}
C {lab_pin.sym} 700 880 0 0 {name=l120 lab=sub7}
C {sg13g2_pr/rhigh.sym} 700 750 0 0 {name=R27 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 720 0 0 {name=l121 lab=sub9}
C {lab_pin.sym} 700 780 0 0 {name=l122 lab=sub8}
C {sg13g2_pr/rhigh.sym} 700 650 0 0 {name=R28 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 620 0 0 {name=l123 lab=sub10}
C {lab_pin.sym} 700 680 0 0 {name=l124 lab=sub9}
C {sg13g2_pr/rhigh.sym} 700 550 0 0 {name=R29 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 520 0 0 {name=l125 lab=sub11}
C {lab_pin.sym} 700 580 0 0 {name=l126 lab=sub10}
C {sg13g2_pr/rhigh.sym} 700 450 0 0 {name=R30 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 420 0 0 {name=l127 lab=sub12}
C {lab_pin.sym} 700 480 0 0 {name=l128 lab=sub11}
C {sg13g2_pr/rhigh.sym} 700 350 0 0 {name=R31 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 320 0 0 {name=l129 lab=sub13}
C {lab_pin.sym} 700 380 0 0 {name=l130 lab=sub12}
C {sg13g2_pr/rhigh.sym} 700 250 0 0 {name=R32 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 220 0 0 {name=l131 lab=sub14}
C {lab_pin.sym} 700 280 0 0 {name=l132 lab=sub13}
C {sg13g2_pr/rhigh.sym} 700 150 0 0 {name=R33 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 120 0 0 {name=l133 lab=sub15}
C {lab_pin.sym} 700 180 0 0 {name=l134 lab=sub14}
C {sg13g2_pr/rhigh.sym} 700 50 0 0 {name=R34 w=0.5e-6 l=40.48e-6 model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 20 0 0 {name=l135 lab=end_b}
C {lab_pin.sym} 700 80 0 0 {name=l136 lab=sub15}
T {second string of 16 x 120k (64 segments each), so its loading moves a first-string tap by under 0.02 LSB} 740 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l137 lab=end_a}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=ssel0}
C {lab_pin.sym} 1020 1630 0 0 {name=l139 lab=out}
C {lab_pin.sym} 1020 1600 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l141 lab=sub1}
C {lab_pin.sym} 980 1500 0 0 {name=l142 lab=ssel1}
C {lab_pin.sym} 1020 1530 0 0 {name=l143 lab=out}
C {lab_pin.sym} 1020 1500 0 0 {name=l144 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l145 lab=sub2}
C {lab_pin.sym} 980 1400 0 0 {name=l146 lab=ssel2}
C {lab_pin.sym} 1020 1430 0 0 {name=l147 lab=out}
C {lab_pin.sym} 1020 1400 0 0 {name=l148 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l149 lab=sub3}
C {lab_pin.sym} 980 1300 0 0 {name=l150 lab=ssel3}
C {lab_pin.sym} 1020 1330 0 0 {name=l151 lab=out}
C {lab_pin.sym} 1020 1300 0 0 {name=l152 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l153 lab=sub4}
C {lab_pin.sym} 980 1200 0 0 {name=l154 lab=ssel4}
C {lab_pin.sym} 1020 1230 0 0 {name=l155 lab=out}
C {lab_pin.sym} 1020 1200 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l157 lab=sub5}
C {lab_pin.sym} 980 1100 0 0 {name=l158 lab=ssel5}
C {lab_pin.sym} 1020 1130 0 0 {name=l159 lab=out}
C {lab_pin.sym} 1020 1100 0 0 {name=l160 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=M24 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l161 lab=sub6}
C {lab_pin.sym} 980 1000 0 0 {name=l162 lab=ssel6}
C {lab_pin.sym} 1020 1030 0 0 {name=l163 lab=out}
C {lab_pin.sym} 1020 1000 0 0 {name=l164 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l165 lab=sub7}
C {lab_pin.sym} 980 900 0 0 {name=l166 lab=ssel7}
C {lab_pin.sym} 1020 930 0 0 {name=l167 lab=out}
C {lab_pin.sym} 1020 900 0 0 {name=l168 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l169 lab=sub8}
C {lab_pin.sym} 980 800 0 0 {name=l170 lab=ssel8}
C {lab_pin.sym} 1020 830 0 0 {name=l171 lab=out}
C {lab_pin.sym} 1020 800 0 0 {name=l172 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l173 lab=sub9}
C {lab_pin.sym} 980 700 0 0 {name=l174 lab=ssel9}
C {lab_pin.sym} 1020 730 0 0 {name=l175 lab=out}
C {lab_pin.sym} 1020 700 0 0 {name=l176 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l177 lab=sub10}
C {lab_pin.sym} 980 600 0 0 {name=l178 lab=ssel10}
C {lab_pin.sym} 1020 630 0 0 {name=l179 lab=out}
C {lab_pin.sym} 1020 600 0 0 {name=l180 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l181 lab=sub11}
C {lab_pin.sym} 980 500 0 0 {name=l182 lab=ssel11}
C {lab_pin.sym} 1020 530 0 0 {name=l183 lab=out}
C {lab_pin.sym} 1020 500 0 0 {name=l184 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l185 lab=sub12}
C {lab_pin.sym} 980 400 0 0 {name=l186 lab=ssel12}
C {lab_pin.sym} 1020 430 0 0 {name=l187 lab=out}
C {lab_pin.sym} 1020 400 0 0 {name=l188 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l189 lab=sub13}
C {lab_pin.sym} 980 300 0 0 {name=l190 lab=ssel13}
C {lab_pin.sym} 1020 330 0 0 {name=l191 lab=out}
C {lab_pin.sym} 1020 300 0 0 {name=l192 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l193 lab=sub14}
C {lab_pin.sym} 980 200 0 0 {name=l194 lab=ssel14}
C {lab_pin.sym} 1020 230 0 0 {name=l195 lab=out}
C {lab_pin.sym} 1020 200 0 0 {name=l196 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M33 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l197 lab=sub15}
C {lab_pin.sym} 980 100 0 0 {name=l198 lab=ssel15}
C {lab_pin.sym} 1020 130 0 0 {name=l199 lab=out}
C {lab_pin.sym} 1020 100 0 0 {name=l200 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M34 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l201 lab=end_b}
C {lab_pin.sym} 980 0 0 0 {name=l202 lab=ssel16}
C {lab_pin.sym} 1020 30 0 0 {name=l203 lab=out}
C {lab_pin.sym} 1020 0 0 0 {name=l204 lab=vssa}
T {drives a gate only, so a small device will do. Long L keeps the off leakage low at 85 C} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -300 0 0 {name=C1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l205 lab=end_a}
C {lab_pin.sym} 500 -270 0 0 {name=l206 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 -300 0 0 {name=C2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l207 lab=end_b}
C {lab_pin.sym} 600 -270 0 0 {name=l208 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l209 lab=out}
C {lab_pin.sym} 1200 -270 0 0 {name=l210 lab=vssa}
T {estimated bus and output wiring} 440 -380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 -600 0 0 {name=x1 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1640 -600 0 0 {name=l211 lab=fine0_n}
C {lab_pin.sym} 1560 -600 0 0 {name=l212 lab=fine0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 -500 0 0 {name=x2 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1640 -500 0 0 {name=l213 lab=fine1_n}
C {lab_pin.sym} 1560 -500 0 0 {name=l214 lab=fine1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 -400 0 0 {name=x3 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1640 -400 0 0 {name=l215 lab=fine2_n}
C {lab_pin.sym} 1560 -400 0 0 {name=l216 lab=fine2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 -300 0 0 {name=x4 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1640 -300 0 0 {name=l217 lab=fine3_n}
C {lab_pin.sym} 1560 -300 0 0 {name=l218 lab=fine3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 -200 0 0 {name=x5 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1640 -200 0 0 {name=l219 lab=fine4_n}
C {lab_pin.sym} 1560 -200 0 0 {name=l220 lab=fine4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 -100 0 0 {name=x6 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1640 -100 0 0 {name=l221 lab=fine5_n}
C {lab_pin.sym} 1560 -100 0 0 {name=l222 lab=fine5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 0 0 0 {name=x7 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1640 0 0 0 {name=l223 lab=fine6_n}
C {lab_pin.sym} 1560 0 0 0 {name=l224 lab=fine6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 100 0 0 {name=x8 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1640 100 0 0 {name=l225 lab=fine7_n}
C {lab_pin.sym} 1560 100 0 0 {name=l226 lab=fine7}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 0 0 0 {name=x9 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 0 0 0 {name=l227 lab=seg0}
C {lab_pin.sym} 1840 -60 0 0 {name=l228 lab=fine7}
C {lab_pin.sym} 1840 -20 0 0 {name=l229 lab=fine6}
C {lab_pin.sym} 1840 20 0 0 {name=l230 lab=fine5}
C {lab_pin.sym} 1840 60 0 0 {name=l231 lab=fine4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 200 0 0 {name=x10 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 200 0 0 {name=l232 lab=seg1}
C {lab_pin.sym} 1840 140 0 0 {name=l233 lab=fine7}
C {lab_pin.sym} 1840 180 0 0 {name=l234 lab=fine6}
C {lab_pin.sym} 1840 220 0 0 {name=l235 lab=fine5}
C {lab_pin.sym} 1840 260 0 0 {name=l236 lab=fine4_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 400 0 0 {name=x11 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 400 0 0 {name=l237 lab=seg2}
C {lab_pin.sym} 1840 340 0 0 {name=l238 lab=fine7}
C {lab_pin.sym} 1840 380 0 0 {name=l239 lab=fine6}
C {lab_pin.sym} 1840 420 0 0 {name=l240 lab=fine5_n}
C {lab_pin.sym} 1840 460 0 0 {name=l241 lab=fine4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 600 0 0 {name=x12 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 600 0 0 {name=l242 lab=seg3}
C {lab_pin.sym} 1840 540 0 0 {name=l243 lab=fine7}
C {lab_pin.sym} 1840 580 0 0 {name=l244 lab=fine6}
C {lab_pin.sym} 1840 620 0 0 {name=l245 lab=fine5_n}
C {lab_pin.sym} 1840 660 0 0 {name=l246 lab=fine4_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 800 0 0 {name=x13 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 800 0 0 {name=l247 lab=seg4}
C {lab_pin.sym} 1840 740 0 0 {name=l248 lab=fine7}
C {lab_pin.sym} 1840 780 0 0 {name=l249 lab=fine6_n}
C {lab_pin.sym} 1840 820 0 0 {name=l250 lab=fine5}
C {lab_pin.sym} 1840 860 0 0 {name=l251 lab=fine4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 1000 0 0 {name=x14 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 1000 0 0 {name=l252 lab=seg5}
C {lab_pin.sym} 1840 940 0 0 {name=l253 lab=fine7}
C {lab_pin.sym} 1840 980 0 0 {name=l254 lab=fine6_n}
C {lab_pin.sym} 1840 1020 0 0 {name=l255 lab=fine5}
C {lab_pin.sym} 1840 1060 0 0 {name=l256 lab=fine4_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 1200 0 0 {name=x15 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 1200 0 0 {name=l257 lab=seg6}
C {lab_pin.sym} 1840 1140 0 0 {name=l258 lab=fine7}
C {lab_pin.sym} 1840 1180 0 0 {name=l259 lab=fine6_n}
C {lab_pin.sym} 1840 1220 0 0 {name=l260 lab=fine5_n}
C {lab_pin.sym} 1840 1260 0 0 {name=l261 lab=fine4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 1400 0 0 {name=x16 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 1400 0 0 {name=l262 lab=seg7}
C {lab_pin.sym} 1840 1340 0 0 {name=l263 lab=fine7}
C {lab_pin.sym} 1840 1380 0 0 {name=l264 lab=fine6_n}
C {lab_pin.sym} 1840 1420 0 0 {name=l265 lab=fine5_n}
C {lab_pin.sym} 1840 1460 0 0 {name=l266 lab=fine4_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 1600 0 0 {name=x17 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 1600 0 0 {name=l267 lab=seg8}
C {lab_pin.sym} 1840 1540 0 0 {name=l268 lab=fine7_n}
C {lab_pin.sym} 1840 1580 0 0 {name=l269 lab=fine6}
C {lab_pin.sym} 1840 1620 0 0 {name=l270 lab=fine5}
C {lab_pin.sym} 1840 1660 0 0 {name=l271 lab=fine4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 1800 0 0 {name=x18 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 1800 0 0 {name=l272 lab=seg9}
C {lab_pin.sym} 1840 1740 0 0 {name=l273 lab=fine7_n}
C {lab_pin.sym} 1840 1780 0 0 {name=l274 lab=fine6}
C {lab_pin.sym} 1840 1820 0 0 {name=l275 lab=fine5}
C {lab_pin.sym} 1840 1860 0 0 {name=l276 lab=fine4_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 2000 0 0 {name=x19 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 2000 0 0 {name=l277 lab=seg10}
C {lab_pin.sym} 1840 1940 0 0 {name=l278 lab=fine7_n}
C {lab_pin.sym} 1840 1980 0 0 {name=l279 lab=fine6}
C {lab_pin.sym} 1840 2020 0 0 {name=l280 lab=fine5_n}
C {lab_pin.sym} 1840 2060 0 0 {name=l281 lab=fine4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 2200 0 0 {name=x20 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 2200 0 0 {name=l282 lab=seg11}
C {lab_pin.sym} 1840 2140 0 0 {name=l283 lab=fine7_n}
C {lab_pin.sym} 1840 2180 0 0 {name=l284 lab=fine6}
C {lab_pin.sym} 1840 2220 0 0 {name=l285 lab=fine5_n}
C {lab_pin.sym} 1840 2260 0 0 {name=l286 lab=fine4_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 2400 0 0 {name=x21 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 2400 0 0 {name=l287 lab=seg12}
C {lab_pin.sym} 1840 2340 0 0 {name=l288 lab=fine7_n}
C {lab_pin.sym} 1840 2380 0 0 {name=l289 lab=fine6_n}
C {lab_pin.sym} 1840 2420 0 0 {name=l290 lab=fine5}
C {lab_pin.sym} 1840 2460 0 0 {name=l291 lab=fine4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 2600 0 0 {name=x22 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 2600 0 0 {name=l292 lab=seg13}
C {lab_pin.sym} 1840 2540 0 0 {name=l293 lab=fine7_n}
C {lab_pin.sym} 1840 2580 0 0 {name=l294 lab=fine6_n}
C {lab_pin.sym} 1840 2620 0 0 {name=l295 lab=fine5}
C {lab_pin.sym} 1840 2660 0 0 {name=l296 lab=fine4_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 2800 0 0 {name=x23 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 2800 0 0 {name=l297 lab=seg14}
C {lab_pin.sym} 1840 2740 0 0 {name=l298 lab=fine7_n}
C {lab_pin.sym} 1840 2780 0 0 {name=l299 lab=fine6_n}
C {lab_pin.sym} 1840 2820 0 0 {name=l300 lab=fine5_n}
C {lab_pin.sym} 1840 2860 0 0 {name=l301 lab=fine4}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 1900 3000 0 0 {name=x24 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 1960 3000 0 0 {name=l302 lab=seg15}
C {lab_pin.sym} 1840 2940 0 0 {name=l303 lab=fine7_n}
C {lab_pin.sym} 1840 2980 0 0 {name=l304 lab=fine6_n}
C {lab_pin.sym} 1840 3020 0 0 {name=l305 lab=fine5_n}
C {lab_pin.sym} 1840 3060 0 0 {name=l306 lab=fine4_n}
T {segment and tap decoders on vdda} 1840 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 200 0 0 {name=x25 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 200 0 0 {name=l307 lab=tsel1}
C {lab_pin.sym} 2140 180 0 0 {name=l308 lab=seg0}
C {lab_pin.sym} 2140 220 0 0 {name=l309 lab=seg1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 400 0 0 {name=x26 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 400 0 0 {name=l310 lab=tsel2}
C {lab_pin.sym} 2140 380 0 0 {name=l311 lab=seg1}
C {lab_pin.sym} 2140 420 0 0 {name=l312 lab=seg2}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 600 0 0 {name=x27 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 600 0 0 {name=l313 lab=tsel3}
C {lab_pin.sym} 2140 580 0 0 {name=l314 lab=seg2}
C {lab_pin.sym} 2140 620 0 0 {name=l315 lab=seg3}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 800 0 0 {name=x28 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 800 0 0 {name=l316 lab=tsel4}
C {lab_pin.sym} 2140 780 0 0 {name=l317 lab=seg3}
C {lab_pin.sym} 2140 820 0 0 {name=l318 lab=seg4}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 1000 0 0 {name=x29 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 1000 0 0 {name=l319 lab=tsel5}
C {lab_pin.sym} 2140 980 0 0 {name=l320 lab=seg4}
C {lab_pin.sym} 2140 1020 0 0 {name=l321 lab=seg5}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 1200 0 0 {name=x30 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 1200 0 0 {name=l322 lab=tsel6}
C {lab_pin.sym} 2140 1180 0 0 {name=l323 lab=seg5}
C {lab_pin.sym} 2140 1220 0 0 {name=l324 lab=seg6}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 1400 0 0 {name=x31 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 1400 0 0 {name=l325 lab=tsel7}
C {lab_pin.sym} 2140 1380 0 0 {name=l326 lab=seg6}
C {lab_pin.sym} 2140 1420 0 0 {name=l327 lab=seg7}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 1600 0 0 {name=x32 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 1600 0 0 {name=l328 lab=tsel8}
C {lab_pin.sym} 2140 1580 0 0 {name=l329 lab=seg7}
C {lab_pin.sym} 2140 1620 0 0 {name=l330 lab=seg8}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 1800 0 0 {name=x33 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 1800 0 0 {name=l331 lab=tsel9}
C {lab_pin.sym} 2140 1780 0 0 {name=l332 lab=seg8}
C {lab_pin.sym} 2140 1820 0 0 {name=l333 lab=seg9}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 2000 0 0 {name=x34 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 2000 0 0 {name=l334 lab=tsel10}
C {lab_pin.sym} 2140 1980 0 0 {name=l335 lab=seg9}
C {lab_pin.sym} 2140 2020 0 0 {name=l336 lab=seg10}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 2200 0 0 {name=x35 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 2200 0 0 {name=l337 lab=tsel11}
C {lab_pin.sym} 2140 2180 0 0 {name=l338 lab=seg10}
C {lab_pin.sym} 2140 2220 0 0 {name=l339 lab=seg11}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 2400 0 0 {name=x36 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 2400 0 0 {name=l340 lab=tsel12}
C {lab_pin.sym} 2140 2380 0 0 {name=l341 lab=seg11}
C {lab_pin.sym} 2140 2420 0 0 {name=l342 lab=seg12}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 2600 0 0 {name=x37 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 2600 0 0 {name=l343 lab=tsel13}
C {lab_pin.sym} 2140 2580 0 0 {name=l344 lab=seg12}
C {lab_pin.sym} 2140 2620 0 0 {name=l345 lab=seg13}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 2800 0 0 {name=x38 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 2800 0 0 {name=l346 lab=tsel14}
C {lab_pin.sym} 2140 2780 0 0 {name=l347 lab=seg13}
C {lab_pin.sym} 2140 2820 0 0 {name=l348 lab=seg14}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2200 3000 0 0 {name=x39 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2260 3000 0 0 {name=l349 lab=tsel15}
C {lab_pin.sym} 2140 2980 0 0 {name=l350 lab=seg14}
C {lab_pin.sym} 2140 3020 0 0 {name=l351 lab=seg15}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 0 0 0 {name=x40 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 0 0 0 {name=l352 lab=lsb0}
C {lab_pin.sym} 2440 -60 0 0 {name=l353 lab=fine3}
C {lab_pin.sym} 2440 -20 0 0 {name=l354 lab=fine2}
C {lab_pin.sym} 2440 20 0 0 {name=l355 lab=fine1}
C {lab_pin.sym} 2440 60 0 0 {name=l356 lab=fine0}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 200 0 0 {name=x41 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 200 0 0 {name=l357 lab=lsb1}
C {lab_pin.sym} 2440 140 0 0 {name=l358 lab=fine3}
C {lab_pin.sym} 2440 180 0 0 {name=l359 lab=fine2}
C {lab_pin.sym} 2440 220 0 0 {name=l360 lab=fine1}
C {lab_pin.sym} 2440 260 0 0 {name=l361 lab=fine0_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 400 0 0 {name=x42 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 400 0 0 {name=l362 lab=lsb2}
C {lab_pin.sym} 2440 340 0 0 {name=l363 lab=fine3}
C {lab_pin.sym} 2440 380 0 0 {name=l364 lab=fine2}
C {lab_pin.sym} 2440 420 0 0 {name=l365 lab=fine1_n}
C {lab_pin.sym} 2440 460 0 0 {name=l366 lab=fine0}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 600 0 0 {name=x43 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 600 0 0 {name=l367 lab=lsb3}
C {lab_pin.sym} 2440 540 0 0 {name=l368 lab=fine3}
C {lab_pin.sym} 2440 580 0 0 {name=l369 lab=fine2}
C {lab_pin.sym} 2440 620 0 0 {name=l370 lab=fine1_n}
C {lab_pin.sym} 2440 660 0 0 {name=l371 lab=fine0_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 800 0 0 {name=x44 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 800 0 0 {name=l372 lab=lsb4}
C {lab_pin.sym} 2440 740 0 0 {name=l373 lab=fine3}
C {lab_pin.sym} 2440 780 0 0 {name=l374 lab=fine2_n}
C {lab_pin.sym} 2440 820 0 0 {name=l375 lab=fine1}
C {lab_pin.sym} 2440 860 0 0 {name=l376 lab=fine0}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 1000 0 0 {name=x45 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 1000 0 0 {name=l377 lab=lsb5}
C {lab_pin.sym} 2440 940 0 0 {name=l378 lab=fine3}
C {lab_pin.sym} 2440 980 0 0 {name=l379 lab=fine2_n}
C {lab_pin.sym} 2440 1020 0 0 {name=l380 lab=fine1}
C {lab_pin.sym} 2440 1060 0 0 {name=l381 lab=fine0_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 1200 0 0 {name=x46 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 1200 0 0 {name=l382 lab=lsb6}
C {lab_pin.sym} 2440 1140 0 0 {name=l383 lab=fine3}
C {lab_pin.sym} 2440 1180 0 0 {name=l384 lab=fine2_n}
C {lab_pin.sym} 2440 1220 0 0 {name=l385 lab=fine1_n}
C {lab_pin.sym} 2440 1260 0 0 {name=l386 lab=fine0}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 1400 0 0 {name=x47 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 1400 0 0 {name=l387 lab=lsb7}
C {lab_pin.sym} 2440 1340 0 0 {name=l388 lab=fine3}
C {lab_pin.sym} 2440 1380 0 0 {name=l389 lab=fine2_n}
C {lab_pin.sym} 2440 1420 0 0 {name=l390 lab=fine1_n}
C {lab_pin.sym} 2440 1460 0 0 {name=l391 lab=fine0_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 1600 0 0 {name=x48 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 1600 0 0 {name=l392 lab=lsb8}
C {lab_pin.sym} 2440 1540 0 0 {name=l393 lab=fine3_n}
C {lab_pin.sym} 2440 1580 0 0 {name=l394 lab=fine2}
C {lab_pin.sym} 2440 1620 0 0 {name=l395 lab=fine1}
C {lab_pin.sym} 2440 1660 0 0 {name=l396 lab=fine0}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 1800 0 0 {name=x49 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 1800 0 0 {name=l397 lab=lsb9}
C {lab_pin.sym} 2440 1740 0 0 {name=l398 lab=fine3_n}
C {lab_pin.sym} 2440 1780 0 0 {name=l399 lab=fine2}
C {lab_pin.sym} 2440 1820 0 0 {name=l400 lab=fine1}
C {lab_pin.sym} 2440 1860 0 0 {name=l401 lab=fine0_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 2000 0 0 {name=x50 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 2000 0 0 {name=l402 lab=lsb10}
C {lab_pin.sym} 2440 1940 0 0 {name=l403 lab=fine3_n}
C {lab_pin.sym} 2440 1980 0 0 {name=l404 lab=fine2}
C {lab_pin.sym} 2440 2020 0 0 {name=l405 lab=fine1_n}
C {lab_pin.sym} 2440 2060 0 0 {name=l406 lab=fine0}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 2200 0 0 {name=x51 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 2200 0 0 {name=l407 lab=lsb11}
C {lab_pin.sym} 2440 2140 0 0 {name=l408 lab=fine3_n}
C {lab_pin.sym} 2440 2180 0 0 {name=l409 lab=fine2}
C {lab_pin.sym} 2440 2220 0 0 {name=l410 lab=fine1_n}
C {lab_pin.sym} 2440 2260 0 0 {name=l411 lab=fine0_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 2400 0 0 {name=x52 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 2400 0 0 {name=l412 lab=lsb12}
C {lab_pin.sym} 2440 2340 0 0 {name=l413 lab=fine3_n}
C {lab_pin.sym} 2440 2380 0 0 {name=l414 lab=fine2_n}
C {lab_pin.sym} 2440 2420 0 0 {name=l415 lab=fine1}
C {lab_pin.sym} 2440 2460 0 0 {name=l416 lab=fine0}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 2600 0 0 {name=x53 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 2600 0 0 {name=l417 lab=lsb13}
C {lab_pin.sym} 2440 2540 0 0 {name=l418 lab=fine3_n}
C {lab_pin.sym} 2440 2580 0 0 {name=l419 lab=fine2_n}
C {lab_pin.sym} 2440 2620 0 0 {name=l420 lab=fine1}
C {lab_pin.sym} 2440 2660 0 0 {name=l421 lab=fine0_n}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 2800 0 0 {name=x54 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 2800 0 0 {name=l422 lab=lsb14}
C {lab_pin.sym} 2440 2740 0 0 {name=l423 lab=fine3_n}
C {lab_pin.sym} 2440 2780 0 0 {name=l424 lab=fine2_n}
C {lab_pin.sym} 2440 2820 0 0 {name=l425 lab=fine1_n}
C {lab_pin.sym} 2440 2860 0 0 {name=l426 lab=fine0}
C {sg13g2_stdcells/sg13g2_nor4_1.sym} 2500 3000 0 0 {name=x55 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2560 3000 0 0 {name=l427 lab=lsb15}
C {lab_pin.sym} 2440 2940 0 0 {name=l428 lab=fine3_n}
C {lab_pin.sym} 2440 2980 0 0 {name=l429 lab=fine2_n}
C {lab_pin.sym} 2440 3020 0 0 {name=l430 lab=fine1_n}
C {lab_pin.sym} 2440 3060 0 0 {name=l431 lab=fine0_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2800 0 0 0 {name=x56 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2860 0 0 0 {name=l432 lab=ssel0}
C {lab_pin.sym} 2740 -20 0 0 {name=l433 lab=lsb0}
C {lab_pin.sym} 2740 20 0 0 {name=l434 lab=fine4_n}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 200 0 0 {name=x57 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 200 0 0 {name=l435 lab=ssel1}
C {lab_pin.sym} 2760 180 0 0 {name=l436 lab=lsb1}
C {lab_pin.sym} 2760 220 0 0 {name=l437 lab=lsb15}
C {lab_pin.sym} 2760 260 0 0 {name=l438 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 400 0 0 {name=x58 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 400 0 0 {name=l439 lab=ssel2}
C {lab_pin.sym} 2760 380 0 0 {name=l440 lab=lsb2}
C {lab_pin.sym} 2760 420 0 0 {name=l441 lab=lsb14}
C {lab_pin.sym} 2760 460 0 0 {name=l442 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 600 0 0 {name=x59 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 600 0 0 {name=l443 lab=ssel3}
C {lab_pin.sym} 2760 580 0 0 {name=l444 lab=lsb3}
C {lab_pin.sym} 2760 620 0 0 {name=l445 lab=lsb13}
C {lab_pin.sym} 2760 660 0 0 {name=l446 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 800 0 0 {name=x60 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 800 0 0 {name=l447 lab=ssel4}
C {lab_pin.sym} 2760 780 0 0 {name=l448 lab=lsb4}
C {lab_pin.sym} 2760 820 0 0 {name=l449 lab=lsb12}
C {lab_pin.sym} 2760 860 0 0 {name=l450 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 1000 0 0 {name=x61 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 1000 0 0 {name=l451 lab=ssel5}
C {lab_pin.sym} 2760 980 0 0 {name=l452 lab=lsb5}
C {lab_pin.sym} 2760 1020 0 0 {name=l453 lab=lsb11}
C {lab_pin.sym} 2760 1060 0 0 {name=l454 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 1200 0 0 {name=x62 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 1200 0 0 {name=l455 lab=ssel6}
C {lab_pin.sym} 2760 1180 0 0 {name=l456 lab=lsb6}
C {lab_pin.sym} 2760 1220 0 0 {name=l457 lab=lsb10}
C {lab_pin.sym} 2760 1260 0 0 {name=l458 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 1400 0 0 {name=x63 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 1400 0 0 {name=l459 lab=ssel7}
C {lab_pin.sym} 2760 1380 0 0 {name=l460 lab=lsb7}
C {lab_pin.sym} 2760 1420 0 0 {name=l461 lab=lsb9}
C {lab_pin.sym} 2760 1460 0 0 {name=l462 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 1600 0 0 {name=x64 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 1600 0 0 {name=l463 lab=ssel8}
C {lab_pin.sym} 2760 1580 0 0 {name=l464 lab=lsb8}
C {lab_pin.sym} 2760 1620 0 0 {name=l465 lab=lsb8}
C {lab_pin.sym} 2760 1660 0 0 {name=l466 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 1800 0 0 {name=x65 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 1800 0 0 {name=l467 lab=ssel9}
C {lab_pin.sym} 2760 1780 0 0 {name=l468 lab=lsb9}
C {lab_pin.sym} 2760 1820 0 0 {name=l469 lab=lsb7}
C {lab_pin.sym} 2760 1860 0 0 {name=l470 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 2000 0 0 {name=x66 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 2000 0 0 {name=l471 lab=ssel10}
C {lab_pin.sym} 2760 1980 0 0 {name=l472 lab=lsb10}
C {lab_pin.sym} 2760 2020 0 0 {name=l473 lab=lsb6}
C {lab_pin.sym} 2760 2060 0 0 {name=l474 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 2200 0 0 {name=x67 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 2200 0 0 {name=l475 lab=ssel11}
C {lab_pin.sym} 2760 2180 0 0 {name=l476 lab=lsb11}
C {lab_pin.sym} 2760 2220 0 0 {name=l477 lab=lsb5}
C {lab_pin.sym} 2760 2260 0 0 {name=l478 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 2400 0 0 {name=x68 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 2400 0 0 {name=l479 lab=ssel12}
C {lab_pin.sym} 2760 2380 0 0 {name=l480 lab=lsb12}
C {lab_pin.sym} 2760 2420 0 0 {name=l481 lab=lsb4}
C {lab_pin.sym} 2760 2460 0 0 {name=l482 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 2600 0 0 {name=x69 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 2600 0 0 {name=l483 lab=ssel13}
C {lab_pin.sym} 2760 2580 0 0 {name=l484 lab=lsb13}
C {lab_pin.sym} 2760 2620 0 0 {name=l485 lab=lsb3}
C {lab_pin.sym} 2760 2660 0 0 {name=l486 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 2800 0 0 {name=x70 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 2800 0 0 {name=l487 lab=ssel14}
C {lab_pin.sym} 2760 2780 0 0 {name=l488 lab=lsb14}
C {lab_pin.sym} 2760 2820 0 0 {name=l489 lab=lsb2}
C {lab_pin.sym} 2760 2860 0 0 {name=l490 lab=fine4}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2800 3000 0 0 {name=x71 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2840 3000 0 0 {name=l491 lab=ssel15}
C {lab_pin.sym} 2760 2980 0 0 {name=l492 lab=lsb15}
C {lab_pin.sym} 2760 3020 0 0 {name=l493 lab=lsb1}
C {lab_pin.sym} 2760 3060 0 0 {name=l494 lab=fine4}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2800 3400 0 0 {name=x72 VDD=vdda VSS=vssa prefix=sg13g2_ }
C {lab_pin.sym} 2860 3400 0 0 {name=l495 lab=ssel16}
C {lab_pin.sym} 2740 3380 0 0 {name=l496 lab=lsb0}
C {lab_pin.sym} 2740 3420 0 0 {name=l497 lab=fine4}
T {odd segments run the second string downward, so code 16j+m takes tap 16-m. Encoding after A Digital Readout IC with Digital Offset Canceller for Capacitive Sensors, Section III.4} 2740 -100 0 0 0.2 0.2 {}
