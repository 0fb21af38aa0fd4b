v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffer: 1u/2u, sharp edges into both NAND gates} 0 60 0 0 0.2 0.2 {}
T {each NAND waits for the other phase's late complement, so the last output off starts the gap} 400 140 0 0 0.2 0.2 {}
T {gap delay: 4 inverters at L=2u, about 1 ns each at tt} 800 60 0 0 0.2 0.2 {}
T {early lead: 2 inverters at L=3u, 3 to 4 ns} 1360 100 0 0 0.2 0.2 {}
T {drivers 2u/4u: edges of 1 to 3 ns into 1 pF of switch gates} 1640 140 0 0 0.2 0.2 {}
T {wire loads: 20 fF for each output route} 2640 140 0 0 0.2 0.2 {}
T {gap delay: 4 inverters at L=2u, about 1 ns each at tt} 800 460 0 0 0.2 0.2 {}
T {early lead: 2 inverters at L=3u, 3 to 4 ns} 1360 500 0 0 0.2 0.2 {}
T {drivers 2u/4u: edges of 1 to 3 ns into 1 pF of switch gates} 1640 540 0 0 0.2 0.2 {}
T {wire loads: 20 fF for each output route} 2640 540 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=p1}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=p1b}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=p1e}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=p1eb}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=p2}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=p2b}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=p2e}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=p2eb}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vdda}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPIN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 20 -50 0 0 {name=l2 lab=clk_n}
C {lab_pin.sym} -20 -80 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 -80 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=clk_n}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vssa}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -80 0 0 {name=MPIN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -110 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 160 -50 0 0 {name=l10 lab=clk_i}
C {lab_pin.sym} 120 -80 0 0 {name=l11 lab=clk_n}
C {lab_pin.sym} 160 -80 0 0 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=MNIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l13 lab=clk_i}
C {lab_pin.sym} 160 30 0 0 {name=l14 lab=vssa}
C {lab_pin.sym} 120 0 0 0 {name=l15 lab=clk_n}
C {lab_pin.sym} 160 0 0 0 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=MPNA1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -110 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 420 -50 0 0 {name=l18 lab=a1_0}
C {lab_pin.sym} 380 -80 0 0 {name=l19 lab=clk_i}
C {lab_pin.sym} 420 -80 0 0 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -80 0 0 {name=MPNA1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -110 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 540 -50 0 0 {name=l22 lab=a1_0}
C {lab_pin.sym} 500 -80 0 0 {name=l23 lab=p2b}
C {lab_pin.sym} 540 -80 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNNA1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=a1_0}
C {lab_pin.sym} 420 30 0 0 {name=l26 lab=na1_mid}
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=clk_i}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 80 0 0 {name=MNNA1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 50 0 0 {name=l29 lab=na1_mid}
C {lab_pin.sym} 540 110 0 0 {name=l30 lab=vssa}
C {lab_pin.sym} 500 80 0 0 {name=l31 lab=p2b}
C {lab_pin.sym} 540 80 0 0 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=MPNA2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 420 350 0 0 {name=l34 lab=a2_0}
C {lab_pin.sym} 380 320 0 0 {name=l35 lab=clk_n}
C {lab_pin.sym} 420 320 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=MPNA2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 540 350 0 0 {name=l38 lab=a2_0}
C {lab_pin.sym} 500 320 0 0 {name=l39 lab=p1b}
C {lab_pin.sym} 540 320 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNNA2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=a2_0}
C {lab_pin.sym} 420 430 0 0 {name=l42 lab=na2_mid}
C {lab_pin.sym} 380 400 0 0 {name=l43 lab=clk_n}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MNNA2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l45 lab=na2_mid}
C {lab_pin.sym} 540 510 0 0 {name=l46 lab=vssa}
C {lab_pin.sym} 500 480 0 0 {name=l47 lab=p1b}
C {lab_pin.sym} 540 480 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=MPD11 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 820 -50 0 0 {name=l50 lab=a1_1}
C {lab_pin.sym} 780 -80 0 0 {name=l51 lab=a1_0}
C {lab_pin.sym} 820 -80 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MND11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l53 lab=a1_1}
C {lab_pin.sym} 820 30 0 0 {name=l54 lab=vssa}
C {lab_pin.sym} 780 0 0 0 {name=l55 lab=a1_0}
C {lab_pin.sym} 820 0 0 0 {name=l56 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -80 0 0 {name=MPD12 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -110 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 960 -50 0 0 {name=l58 lab=a1_2}
C {lab_pin.sym} 920 -80 0 0 {name=l59 lab=a1_1}
C {lab_pin.sym} 960 -80 0 0 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=MND12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l61 lab=a1_2}
C {lab_pin.sym} 960 30 0 0 {name=l62 lab=vssa}
C {lab_pin.sym} 920 0 0 0 {name=l63 lab=a1_1}
C {lab_pin.sym} 960 0 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -80 0 0 {name=MPD13 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -110 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1100 -50 0 0 {name=l66 lab=a1_3}
C {lab_pin.sym} 1060 -80 0 0 {name=l67 lab=a1_2}
C {lab_pin.sym} 1100 -80 0 0 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MND13 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l69 lab=a1_3}
C {lab_pin.sym} 1100 30 0 0 {name=l70 lab=vssa}
C {lab_pin.sym} 1060 0 0 0 {name=l71 lab=a1_2}
C {lab_pin.sym} 1100 0 0 0 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -80 0 0 {name=MPD14 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -110 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 1240 -50 0 0 {name=l74 lab=a1_4}
C {lab_pin.sym} 1200 -80 0 0 {name=l75 lab=a1_3}
C {lab_pin.sym} 1240 -80 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=MND14 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 0 {name=l77 lab=a1_4}
C {lab_pin.sym} 1240 30 0 0 {name=l78 lab=vssa}
C {lab_pin.sym} 1200 0 0 0 {name=l79 lab=a1_3}
C {lab_pin.sym} 1240 0 0 0 {name=l80 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -80 0 0 {name=MPD15 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -110 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 1380 -50 0 0 {name=l82 lab=a1_5}
C {lab_pin.sym} 1340 -80 0 0 {name=l83 lab=a1_4}
C {lab_pin.sym} 1380 -80 0 0 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=MND15 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l85 lab=a1_5}
C {lab_pin.sym} 1380 30 0 0 {name=l86 lab=vssa}
C {lab_pin.sym} 1340 0 0 0 {name=l87 lab=a1_4}
C {lab_pin.sym} 1380 0 0 0 {name=l88 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -80 0 0 {name=MPD16 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 1520 -50 0 0 {name=l90 lab=a1_6}
C {lab_pin.sym} 1480 -80 0 0 {name=l91 lab=a1_5}
C {lab_pin.sym} 1520 -80 0 0 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MND16 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l93 lab=a1_6}
C {lab_pin.sym} 1520 30 0 0 {name=l94 lab=vssa}
C {lab_pin.sym} 1480 0 0 0 {name=l95 lab=a1_5}
C {lab_pin.sym} 1520 0 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -80 0 0 {name=MPS1eA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -110 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 1660 -50 0 0 {name=l98 lab=h1e}
C {lab_pin.sym} 1620 -80 0 0 {name=l99 lab=a1_4}
C {lab_pin.sym} 1660 -80 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MNS1eA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l101 lab=h1e}
C {lab_pin.sym} 1660 30 0 0 {name=l102 lab=vssa}
C {lab_pin.sym} 1620 0 0 0 {name=l103 lab=a1_4}
C {lab_pin.sym} 1660 0 0 0 {name=l104 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -80 0 0 {name=MPS1eB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -110 0 0 {name=l105 lab=vdda}
C {lab_pin.sym} 1800 -50 0 0 {name=l106 lab=n1e}
C {lab_pin.sym} 1760 -80 0 0 {name=l107 lab=h1e}
C {lab_pin.sym} 1800 -80 0 0 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 0 0 0 {name=MNS1eB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l109 lab=n1e}
C {lab_pin.sym} 1800 30 0 0 {name=l110 lab=vssa}
C {lab_pin.sym} 1760 0 0 0 {name=l111 lab=h1e}
C {lab_pin.sym} 1800 0 0 0 {name=l112 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -80 0 0 {name=MPM1eT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -110 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 1940 -50 0 0 {name=l114 lab=m1et}
C {lab_pin.sym} 1900 -80 0 0 {name=l115 lab=h1e}
C {lab_pin.sym} 1940 -80 0 0 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MNM1eT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l117 lab=m1et}
C {lab_pin.sym} 1940 30 0 0 {name=l118 lab=vssa}
C {lab_pin.sym} 1900 0 0 0 {name=l119 lab=h1e}
C {lab_pin.sym} 1940 0 0 0 {name=l120 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -80 0 0 {name=MPM1eC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -110 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 2080 -50 0 0 {name=l122 lab=m1ec}
C {lab_pin.sym} 2040 -80 0 0 {name=l123 lab=n1e}
C {lab_pin.sym} 2080 -80 0 0 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 0 0 0 {name=MNM1eC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l125 lab=m1ec}
C {lab_pin.sym} 2080 30 0 0 {name=l126 lab=vssa}
C {lab_pin.sym} 2040 0 0 0 {name=l127 lab=n1e}
C {lab_pin.sym} 2080 0 0 0 {name=l128 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -80 0 0 {name=MPB1eT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -110 0 0 {name=l129 lab=vdda}
C {lab_pin.sym} 2220 -50 0 0 {name=l130 lab=p1e}
C {lab_pin.sym} 2180 -80 0 0 {name=l131 lab=m1et}
C {lab_pin.sym} 2220 -80 0 0 {name=l132 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNB1eT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l133 lab=p1e}
C {lab_pin.sym} 2220 30 0 0 {name=l134 lab=vssa}
C {lab_pin.sym} 2180 0 0 0 {name=l135 lab=m1et}
C {lab_pin.sym} 2220 0 0 0 {name=l136 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -80 0 0 {name=MPB1eC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -110 0 0 {name=l137 lab=vdda}
C {lab_pin.sym} 2360 -50 0 0 {name=l138 lab=p1eb}
C {lab_pin.sym} 2320 -80 0 0 {name=l139 lab=m1ec}
C {lab_pin.sym} 2360 -80 0 0 {name=l140 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=MNB1eC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l141 lab=p1eb}
C {lab_pin.sym} 2360 30 0 0 {name=l142 lab=vssa}
C {lab_pin.sym} 2320 0 0 0 {name=l143 lab=m1ec}
C {lab_pin.sym} 2360 0 0 0 {name=l144 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2480 0 0 0 {name=C1eT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2480 -30 0 0 {name=l145 lab=p1e}
C {lab_pin.sym} 2480 30 0 0 {name=l146 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2580 0 0 0 {name=C1eC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l147 lab=p1eb}
C {lab_pin.sym} 2580 30 0 0 {name=l148 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -80 0 0 {name=MPS1lA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 -110 0 0 {name=l149 lab=vdda}
C {lab_pin.sym} 2760 -50 0 0 {name=l150 lab=h1l}
C {lab_pin.sym} 2720 -80 0 0 {name=l151 lab=a1_6}
C {lab_pin.sym} 2760 -80 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 0 0 0 {name=MNS1lA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -30 0 0 {name=l153 lab=h1l}
C {lab_pin.sym} 2760 30 0 0 {name=l154 lab=vssa}
C {lab_pin.sym} 2720 0 0 0 {name=l155 lab=a1_6}
C {lab_pin.sym} 2760 0 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -80 0 0 {name=MPS1lB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -110 0 0 {name=l157 lab=vdda}
C {lab_pin.sym} 2900 -50 0 0 {name=l158 lab=n1l}
C {lab_pin.sym} 2860 -80 0 0 {name=l159 lab=h1l}
C {lab_pin.sym} 2900 -80 0 0 {name=l160 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=MNS1lB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l161 lab=n1l}
C {lab_pin.sym} 2900 30 0 0 {name=l162 lab=vssa}
C {lab_pin.sym} 2860 0 0 0 {name=l163 lab=h1l}
C {lab_pin.sym} 2900 0 0 0 {name=l164 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -80 0 0 {name=MPM1lT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 -110 0 0 {name=l165 lab=vdda}
C {lab_pin.sym} 3040 -50 0 0 {name=l166 lab=m1lt}
C {lab_pin.sym} 3000 -80 0 0 {name=l167 lab=h1l}
C {lab_pin.sym} 3040 -80 0 0 {name=l168 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 0 0 0 {name=MNM1lT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 -30 0 0 {name=l169 lab=m1lt}
C {lab_pin.sym} 3040 30 0 0 {name=l170 lab=vssa}
C {lab_pin.sym} 3000 0 0 0 {name=l171 lab=h1l}
C {lab_pin.sym} 3040 0 0 0 {name=l172 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -80 0 0 {name=MPM1lC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -110 0 0 {name=l173 lab=vdda}
C {lab_pin.sym} 3180 -50 0 0 {name=l174 lab=m1lc}
C {lab_pin.sym} 3140 -80 0 0 {name=l175 lab=n1l}
C {lab_pin.sym} 3180 -80 0 0 {name=l176 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 0 0 0 {name=MNM1lC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -30 0 0 {name=l177 lab=m1lc}
C {lab_pin.sym} 3180 30 0 0 {name=l178 lab=vssa}
C {lab_pin.sym} 3140 0 0 0 {name=l179 lab=n1l}
C {lab_pin.sym} 3180 0 0 0 {name=l180 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -80 0 0 {name=MPB1lT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -110 0 0 {name=l181 lab=vdda}
C {lab_pin.sym} 3320 -50 0 0 {name=l182 lab=p1}
C {lab_pin.sym} 3280 -80 0 0 {name=l183 lab=m1lt}
C {lab_pin.sym} 3320 -80 0 0 {name=l184 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=MNB1lT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l185 lab=p1}
C {lab_pin.sym} 3320 30 0 0 {name=l186 lab=vssa}
C {lab_pin.sym} 3280 0 0 0 {name=l187 lab=m1lt}
C {lab_pin.sym} 3320 0 0 0 {name=l188 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -80 0 0 {name=MPB1lC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 -110 0 0 {name=l189 lab=vdda}
C {lab_pin.sym} 3460 -50 0 0 {name=l190 lab=p1b}
C {lab_pin.sym} 3420 -80 0 0 {name=l191 lab=m1lc}
C {lab_pin.sym} 3460 -80 0 0 {name=l192 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 0 0 0 {name=MNB1lC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 -30 0 0 {name=l193 lab=p1b}
C {lab_pin.sym} 3460 30 0 0 {name=l194 lab=vssa}
C {lab_pin.sym} 3420 0 0 0 {name=l195 lab=m1lc}
C {lab_pin.sym} 3460 0 0 0 {name=l196 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3580 0 0 0 {name=C1lT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3580 -30 0 0 {name=l197 lab=p1}
C {lab_pin.sym} 3580 30 0 0 {name=l198 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3680 0 0 0 {name=C1lC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3680 -30 0 0 {name=l199 lab=p1b}
C {lab_pin.sym} 3680 30 0 0 {name=l200 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MPD21 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l201 lab=vdda}
C {lab_pin.sym} 820 350 0 0 {name=l202 lab=a2_1}
C {lab_pin.sym} 780 320 0 0 {name=l203 lab=a2_0}
C {lab_pin.sym} 820 320 0 0 {name=l204 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MND21 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l205 lab=a2_1}
C {lab_pin.sym} 820 430 0 0 {name=l206 lab=vssa}
C {lab_pin.sym} 780 400 0 0 {name=l207 lab=a2_0}
C {lab_pin.sym} 820 400 0 0 {name=l208 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 320 0 0 {name=MPD22 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l209 lab=vdda}
C {lab_pin.sym} 960 350 0 0 {name=l210 lab=a2_2}
C {lab_pin.sym} 920 320 0 0 {name=l211 lab=a2_1}
C {lab_pin.sym} 960 320 0 0 {name=l212 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 400 0 0 {name=MND22 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l213 lab=a2_2}
C {lab_pin.sym} 960 430 0 0 {name=l214 lab=vssa}
C {lab_pin.sym} 920 400 0 0 {name=l215 lab=a2_1}
C {lab_pin.sym} 960 400 0 0 {name=l216 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 320 0 0 {name=MPD23 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l217 lab=vdda}
C {lab_pin.sym} 1100 350 0 0 {name=l218 lab=a2_3}
C {lab_pin.sym} 1060 320 0 0 {name=l219 lab=a2_2}
C {lab_pin.sym} 1100 320 0 0 {name=l220 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=MND23 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l221 lab=a2_3}
C {lab_pin.sym} 1100 430 0 0 {name=l222 lab=vssa}
C {lab_pin.sym} 1060 400 0 0 {name=l223 lab=a2_2}
C {lab_pin.sym} 1100 400 0 0 {name=l224 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 320 0 0 {name=MPD24 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 290 0 0 {name=l225 lab=vdda}
C {lab_pin.sym} 1240 350 0 0 {name=l226 lab=a2_4}
C {lab_pin.sym} 1200 320 0 0 {name=l227 lab=a2_3}
C {lab_pin.sym} 1240 320 0 0 {name=l228 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 400 0 0 {name=MND24 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 370 0 0 {name=l229 lab=a2_4}
C {lab_pin.sym} 1240 430 0 0 {name=l230 lab=vssa}
C {lab_pin.sym} 1200 400 0 0 {name=l231 lab=a2_3}
C {lab_pin.sym} 1240 400 0 0 {name=l232 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 320 0 0 {name=MPD25 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 290 0 0 {name=l233 lab=vdda}
C {lab_pin.sym} 1380 350 0 0 {name=l234 lab=a2_5}
C {lab_pin.sym} 1340 320 0 0 {name=l235 lab=a2_4}
C {lab_pin.sym} 1380 320 0 0 {name=l236 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 400 0 0 {name=MND25 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 0 {name=l237 lab=a2_5}
C {lab_pin.sym} 1380 430 0 0 {name=l238 lab=vssa}
C {lab_pin.sym} 1340 400 0 0 {name=l239 lab=a2_4}
C {lab_pin.sym} 1380 400 0 0 {name=l240 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MPD26 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l241 lab=vdda}
C {lab_pin.sym} 1520 350 0 0 {name=l242 lab=a2_6}
C {lab_pin.sym} 1480 320 0 0 {name=l243 lab=a2_5}
C {lab_pin.sym} 1520 320 0 0 {name=l244 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MND26 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l245 lab=a2_6}
C {lab_pin.sym} 1520 430 0 0 {name=l246 lab=vssa}
C {lab_pin.sym} 1480 400 0 0 {name=l247 lab=a2_5}
C {lab_pin.sym} 1520 400 0 0 {name=l248 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 320 0 0 {name=MPS2eA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 290 0 0 {name=l249 lab=vdda}
C {lab_pin.sym} 1660 350 0 0 {name=l250 lab=h2e}
C {lab_pin.sym} 1620 320 0 0 {name=l251 lab=a2_4}
C {lab_pin.sym} 1660 320 0 0 {name=l252 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 400 0 0 {name=MNS2eA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 370 0 0 {name=l253 lab=h2e}
C {lab_pin.sym} 1660 430 0 0 {name=l254 lab=vssa}
C {lab_pin.sym} 1620 400 0 0 {name=l255 lab=a2_4}
C {lab_pin.sym} 1660 400 0 0 {name=l256 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 320 0 0 {name=MPS2eB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 290 0 0 {name=l257 lab=vdda}
C {lab_pin.sym} 1800 350 0 0 {name=l258 lab=n2e}
C {lab_pin.sym} 1760 320 0 0 {name=l259 lab=h2e}
C {lab_pin.sym} 1800 320 0 0 {name=l260 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 400 0 0 {name=MNS2eB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l261 lab=n2e}
C {lab_pin.sym} 1800 430 0 0 {name=l262 lab=vssa}
C {lab_pin.sym} 1760 400 0 0 {name=l263 lab=h2e}
C {lab_pin.sym} 1800 400 0 0 {name=l264 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 320 0 0 {name=MPM2eT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l265 lab=vdda}
C {lab_pin.sym} 1940 350 0 0 {name=l266 lab=m2et}
C {lab_pin.sym} 1900 320 0 0 {name=l267 lab=h2e}
C {lab_pin.sym} 1940 320 0 0 {name=l268 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=MNM2eT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 0 {name=l269 lab=m2et}
C {lab_pin.sym} 1940 430 0 0 {name=l270 lab=vssa}
C {lab_pin.sym} 1900 400 0 0 {name=l271 lab=h2e}
C {lab_pin.sym} 1940 400 0 0 {name=l272 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 320 0 0 {name=MPM2eC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 290 0 0 {name=l273 lab=vdda}
C {lab_pin.sym} 2080 350 0 0 {name=l274 lab=m2ec}
C {lab_pin.sym} 2040 320 0 0 {name=l275 lab=n2e}
C {lab_pin.sym} 2080 320 0 0 {name=l276 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 400 0 0 {name=MNM2eC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 370 0 0 {name=l277 lab=m2ec}
C {lab_pin.sym} 2080 430 0 0 {name=l278 lab=vssa}
C {lab_pin.sym} 2040 400 0 0 {name=l279 lab=n2e}
C {lab_pin.sym} 2080 400 0 0 {name=l280 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 320 0 0 {name=MPB2eT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 290 0 0 {name=l281 lab=vdda}
C {lab_pin.sym} 2220 350 0 0 {name=l282 lab=p2e}
C {lab_pin.sym} 2180 320 0 0 {name=l283 lab=m2et}
C {lab_pin.sym} 2220 320 0 0 {name=l284 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MNB2eT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l285 lab=p2e}
C {lab_pin.sym} 2220 430 0 0 {name=l286 lab=vssa}
C {lab_pin.sym} 2180 400 0 0 {name=l287 lab=m2et}
C {lab_pin.sym} 2220 400 0 0 {name=l288 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 320 0 0 {name=MPB2eC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 290 0 0 {name=l289 lab=vdda}
C {lab_pin.sym} 2360 350 0 0 {name=l290 lab=p2eb}
C {lab_pin.sym} 2320 320 0 0 {name=l291 lab=m2ec}
C {lab_pin.sym} 2360 320 0 0 {name=l292 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 400 0 0 {name=MNB2eC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 370 0 0 {name=l293 lab=p2eb}
C {lab_pin.sym} 2360 430 0 0 {name=l294 lab=vssa}
C {lab_pin.sym} 2320 400 0 0 {name=l295 lab=m2ec}
C {lab_pin.sym} 2360 400 0 0 {name=l296 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2480 400 0 0 {name=C2eT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2480 370 0 0 {name=l297 lab=p2e}
C {lab_pin.sym} 2480 430 0 0 {name=l298 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2580 400 0 0 {name=C2eC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2580 370 0 0 {name=l299 lab=p2eb}
C {lab_pin.sym} 2580 430 0 0 {name=l300 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 320 0 0 {name=MPS2lA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 290 0 0 {name=l301 lab=vdda}
C {lab_pin.sym} 2760 350 0 0 {name=l302 lab=h2l}
C {lab_pin.sym} 2720 320 0 0 {name=l303 lab=a2_6}
C {lab_pin.sym} 2760 320 0 0 {name=l304 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 400 0 0 {name=MNS2lA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 370 0 0 {name=l305 lab=h2l}
C {lab_pin.sym} 2760 430 0 0 {name=l306 lab=vssa}
C {lab_pin.sym} 2720 400 0 0 {name=l307 lab=a2_6}
C {lab_pin.sym} 2760 400 0 0 {name=l308 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 320 0 0 {name=MPS2lB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 290 0 0 {name=l309 lab=vdda}
C {lab_pin.sym} 2900 350 0 0 {name=l310 lab=n2l}
C {lab_pin.sym} 2860 320 0 0 {name=l311 lab=h2l}
C {lab_pin.sym} 2900 320 0 0 {name=l312 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 400 0 0 {name=MNS2lB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 370 0 0 {name=l313 lab=n2l}
C {lab_pin.sym} 2900 430 0 0 {name=l314 lab=vssa}
C {lab_pin.sym} 2860 400 0 0 {name=l315 lab=h2l}
C {lab_pin.sym} 2900 400 0 0 {name=l316 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 320 0 0 {name=MPM2lT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 290 0 0 {name=l317 lab=vdda}
C {lab_pin.sym} 3040 350 0 0 {name=l318 lab=m2lt}
C {lab_pin.sym} 3000 320 0 0 {name=l319 lab=h2l}
C {lab_pin.sym} 3040 320 0 0 {name=l320 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 400 0 0 {name=MNM2lT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 370 0 0 {name=l321 lab=m2lt}
C {lab_pin.sym} 3040 430 0 0 {name=l322 lab=vssa}
C {lab_pin.sym} 3000 400 0 0 {name=l323 lab=h2l}
C {lab_pin.sym} 3040 400 0 0 {name=l324 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 320 0 0 {name=MPM2lC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 290 0 0 {name=l325 lab=vdda}
C {lab_pin.sym} 3180 350 0 0 {name=l326 lab=m2lc}
C {lab_pin.sym} 3140 320 0 0 {name=l327 lab=n2l}
C {lab_pin.sym} 3180 320 0 0 {name=l328 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 400 0 0 {name=MNM2lC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 370 0 0 {name=l329 lab=m2lc}
C {lab_pin.sym} 3180 430 0 0 {name=l330 lab=vssa}
C {lab_pin.sym} 3140 400 0 0 {name=l331 lab=n2l}
C {lab_pin.sym} 3180 400 0 0 {name=l332 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 320 0 0 {name=MPB2lT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 290 0 0 {name=l333 lab=vdda}
C {lab_pin.sym} 3320 350 0 0 {name=l334 lab=p2}
C {lab_pin.sym} 3280 320 0 0 {name=l335 lab=m2lt}
C {lab_pin.sym} 3320 320 0 0 {name=l336 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 400 0 0 {name=MNB2lT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 0 {name=l337 lab=p2}
C {lab_pin.sym} 3320 430 0 0 {name=l338 lab=vssa}
C {lab_pin.sym} 3280 400 0 0 {name=l339 lab=m2lt}
C {lab_pin.sym} 3320 400 0 0 {name=l340 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 320 0 0 {name=MPB2lC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 290 0 0 {name=l341 lab=vdda}
C {lab_pin.sym} 3460 350 0 0 {name=l342 lab=p2b}
C {lab_pin.sym} 3420 320 0 0 {name=l343 lab=m2lc}
C {lab_pin.sym} 3460 320 0 0 {name=l344 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 400 0 0 {name=MNB2lC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 370 0 0 {name=l345 lab=p2b}
C {lab_pin.sym} 3460 430 0 0 {name=l346 lab=vssa}
C {lab_pin.sym} 3420 400 0 0 {name=l347 lab=m2lc}
C {lab_pin.sym} 3460 400 0 0 {name=l348 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3580 400 0 0 {name=C2lT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3580 370 0 0 {name=l349 lab=p2}
C {lab_pin.sym} 3580 430 0 0 {name=l350 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3680 400 0 0 {name=C2lC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3680 370 0 0 {name=l351 lab=p2b}
C {lab_pin.sym} 3680 430 0 0 {name=l352 lab=vssa}
