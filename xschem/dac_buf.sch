v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=iref}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 0 {name=M2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 170 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 100 200 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 140 230 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 140 200 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 100 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 140 30 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 140 0 0 0 {name=l12 lab=vdda}
T {iref sink and copy in strong inversion (2u/8u), so the copy stays within 3 % of 5 uA} -40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M4 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 280 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=M5 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 360 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 400 0 0 0 {name=l20 lab=vdda}
T {PMOS units of 40u/1u, wide enough for the 10 uA tail to stay saturated at 0.1 V} 80 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=M6 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 240 160 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 280 190 0 0 {name=l23 lab=da}
C {lab_pin.sym} 280 160 0 0 {name=l24 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 160 0 0 {name=M7 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 400 160 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 440 190 0 0 {name=l27 lab=o1}
C {lab_pin.sym} 440 160 0 0 {name=l28 lab=tail}
T {W/L=160 in weak inversion with the well on the source holds |VGS| at 0.41 V at ss_cold. L=0.5u keeps the gate-to-tail capacitance small because it loads a tap of up to 480 kohm} 240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=M8 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l29 lab=da}
C {lab_pin.sym} 240 320 0 0 {name=l30 lab=da}
C {lab_pin.sym} 280 350 0 0 {name=l31 lab=vssa}
C {lab_pin.sym} 280 320 0 0 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=M9 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 400 320 0 0 {name=l34 lab=da}
C {lab_pin.sym} 440 350 0 0 {name=l35 lab=vssa}
C {lab_pin.sym} 440 320 0 0 {name=l36 lab=vssa}
T {load at 5 uA per side, same density as the output device for low offset} 240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M10 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M11 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 700 0 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 740 30 0 0 {name=l43 lab=out}
C {lab_pin.sym} 740 0 0 0 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M12 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 860 30 0 0 {name=l47 lab=out}
C {lab_pin.sym} 860 0 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M13 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 940 0 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 980 30 0 0 {name=l51 lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 320 0 0 {name=M14 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 290 0 0 {name=l53 lab=out}
C {lab_pin.sym} 640 320 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 680 350 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 680 320 0 0 {name=l56 lab=vssa}
T {20 uA source, four units} 580 -80 0 0 0.2 0.2 {}
T {output sink at the load density times four, working down to 0.16 V} 600 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 160 0 0 {name=R1 w=1e-6 l=38.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 130 0 0 {name=l57 lab=o1}
C {lab_pin.sym} 900 190 0 0 {name=l58 lab=cz}
C {sg13g2_pr/cap_cmim.sym} 900 320 0 0 {name=C1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l59 lab=cz}
C {lab_pin.sym} 900 350 0 0 {name=l60 lab=out}
T {10k nulling resistor puts the zero in the left half plane near crossover} 940 140 0 0 0.2 0.2 {}
T {2.5 pF Miller cap for 60 degrees with C_A at every tap impedance} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 320 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1100 350 0 0 {name=l62 lab=vssa}
