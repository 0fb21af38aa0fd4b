v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail 2u/0.13u: decision within 4 ns at ss_cold for 1 mV} 340 440 0 0 0.2 0.2 {}
T {input pair 4u/1u: long L lowers vt, so the pair conducts harder at 0.54 V common mode at ss_cold} -100 320 0 0 0.2 0.2 {}
T {latch 1u/0.13u: short devices for fast regeneration} -100 160 0 0 0.2 0.2 {}
T {reset 0.5u: xn, xp, outn and outp precharge within a few ns of clk falling} 640 240 0 0 0.2 0.2 {}
T {buffers give outp and outn equal loads, because the NAND inputs load them by the latch state and caused a hysteresis above 1 mV} 760 520 0 0 0.2 0.2 {}
T {SR latch 1u/1u: holds the decision while outp and outn are precharged} 1100 560 0 0 0.2 0.2 {}
T {wire loads: 3 fF inside the latch, 10 fF on each output} 1440 160 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=clk}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 320 430 0 0 {name=l2 lab=vssa}
C {lab_pin.sym} 280 400 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 320 400 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 280 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 250 0 0 {name=l5 lab=xn}
C {lab_pin.sym} 160 310 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 120 280 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 160 280 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 280 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l9 lab=xp}
C {lab_pin.sym} 480 310 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 440 280 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 480 280 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 160 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 130 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 160 190 0 0 {name=l14 lab=xn}
C {lab_pin.sym} 120 160 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 160 160 0 0 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 160 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 480 190 0 0 {name=l18 lab=xp}
C {lab_pin.sym} 440 160 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 480 160 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 40 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 10 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 160 70 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 120 40 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 160 40 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 40 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 10 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 480 70 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 440 40 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 480 40 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 20 70 0 0 {name=l30 lab=outn}
C {lab_pin.sym} -20 40 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 20 40 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 620 70 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 580 40 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 620 40 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 20 230 0 0 {name=l38 lab=xn}
C {lab_pin.sym} -20 200 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 20 200 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 620 230 0 0 {name=l42 lab=xp}
C {lab_pin.sym} 580 200 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 320 0 0 {name=MPBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 290 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 780 350 0 0 {name=l46 lab=bp}
C {lab_pin.sym} 740 320 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 780 320 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 400 0 0 {name=MNBP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l49 lab=bp}
C {lab_pin.sym} 780 430 0 0 {name=l50 lab=vssa}
C {lab_pin.sym} 740 400 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 780 400 0 0 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=MPBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 920 350 0 0 {name=l54 lab=sp}
C {lab_pin.sym} 880 320 0 0 {name=l55 lab=bp}
C {lab_pin.sym} 920 320 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l57 lab=sp}
C {lab_pin.sym} 920 430 0 0 {name=l58 lab=vssa}
C {lab_pin.sym} 880 400 0 0 {name=l59 lab=bp}
C {lab_pin.sym} 920 400 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 20 0 0 {name=MPBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -10 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 780 50 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 740 20 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 780 20 0 0 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MNBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 70 0 0 {name=l65 lab=bn}
C {lab_pin.sym} 780 130 0 0 {name=l66 lab=vssa}
C {lab_pin.sym} 740 100 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 780 100 0 0 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 20 0 0 {name=MPBN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -10 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 920 50 0 0 {name=l70 lab=sn}
C {lab_pin.sym} 880 20 0 0 {name=l71 lab=bn}
C {lab_pin.sym} 920 20 0 0 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l73 lab=sn}
C {lab_pin.sym} 920 130 0 0 {name=l74 lab=vssa}
C {lab_pin.sym} 880 100 0 0 {name=l75 lab=bn}
C {lab_pin.sym} 920 100 0 0 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 20 0 0 {name=MPSR1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -10 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 1120 50 0 0 {name=l78 lab=q}
C {lab_pin.sym} 1080 20 0 0 {name=l79 lab=sn}
C {lab_pin.sym} 1120 20 0 0 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 20 0 0 {name=MPSR1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -10 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 1240 50 0 0 {name=l82 lab=q}
C {lab_pin.sym} 1200 20 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 1240 20 0 0 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNSR1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1120 130 0 0 {name=l86 lab=sr1_mid}
C {lab_pin.sym} 1080 100 0 0 {name=l87 lab=sn}
C {lab_pin.sym} 1120 100 0 0 {name=l88 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 180 0 0 {name=MNSR1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 150 0 0 {name=l89 lab=sr1_mid}
C {lab_pin.sym} 1240 210 0 0 {name=l90 lab=vssa}
C {lab_pin.sym} 1200 180 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 1240 180 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 320 0 0 {name=MPSR2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l93 lab=vdda}
C {lab_pin.sym} 1120 350 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 1080 320 0 0 {name=l95 lab=sp}
C {lab_pin.sym} 1120 320 0 0 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 320 0 0 {name=MPSR2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 290 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 1240 350 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 1200 320 0 0 {name=l99 lab=q}
C {lab_pin.sym} 1240 320 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MNSR2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 1120 430 0 0 {name=l102 lab=sr2_mid}
C {lab_pin.sym} 1080 400 0 0 {name=l103 lab=sp}
C {lab_pin.sym} 1120 400 0 0 {name=l104 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 480 0 0 {name=MNSR2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 450 0 0 {name=l105 lab=sr2_mid}
C {lab_pin.sym} 1240 510 0 0 {name=l106 lab=vssa}
C {lab_pin.sym} 1200 480 0 0 {name=l107 lab=q}
C {lab_pin.sym} 1240 480 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 700 630 0 0 {name=l110 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 800 630 0 0 {name=l112 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 100 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1400 130 0 0 {name=l114 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l115 lab=qb}
C {lab_pin.sym} 1400 430 0 0 {name=l116 lab=vssa}
