v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=coarse3}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=coarse2}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=coarse1}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=coarse0}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=top}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vcm_fe}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=p1b}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=p2}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vdda}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vssa}
T {unit MIM 16.27 um square, 0.400 pF with its perimeter; 1, 2, 4 and 8 repeated units keep the ratios exact} -400 -700 0 0 0.2 0.2 {}
T {bit 0} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=bot0}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 700 -400 0 0 {name=x0a VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 640 -420 0 0 {name=l3 lab=p1b}
C {lab_pin.sym} 640 -380 0 0 {name=l4 lab=coarse0}
C {lab_pin.sym} 760 -400 0 0 {name=l5 lab=on_vcm0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -400 0 0 {name=x0b VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 860 -400 0 0 {name=l6 lab=on_vcm0}
C {lab_pin.sym} 940 -400 0 0 {name=l7 lab=on_vcm0_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 700 -300 0 0 {name=x0c VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 640 -320 0 0 {name=l8 lab=p2}
C {lab_pin.sym} 640 -280 0 0 {name=l9 lab=coarse0}
C {lab_pin.sym} 760 -300 0 0 {name=l10 lab=on_vdd0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=M0vn l=0.4e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l11 lab=vcm_fe}
C {lab_pin.sym} 1080 -400 0 0 {name=l12 lab=on_vcm0}
C {lab_pin.sym} 1120 -370 0 0 {name=l13 lab=bot0}
C {lab_pin.sym} 1120 -400 0 0 {name=l14 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -400 0 0 {name=M0vp l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -370 0 0 {name=l15 lab=vcm_fe}
C {lab_pin.sym} 1240 -400 0 0 {name=l16 lab=on_vcm0_b}
C {lab_pin.sym} 1280 -430 0 0 {name=l17 lab=bot0}
C {lab_pin.sym} 1280 -400 0 0 {name=l18 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M0d l=0.6e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -370 0 0 {name=l19 lab=bot0}
C {lab_pin.sym} 1480 -400 0 0 {name=l20 lab=on_vdd0_b}
C {lab_pin.sym} 1520 -430 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 1520 -400 0 0 {name=l22 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1700 -400 0 0 {name=C0w model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 0 {name=l23 lab=bot0}
C {lab_pin.sym} 1700 -370 0 0 {name=l24 lab=vssa}
T {bit 1} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C2 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l25 lab=top}
C {lab_pin.sym} 0 -120 0 0 {name=l26 lab=bot1}
C {sg13g2_pr/cap_cmim.sym} 60 -150 0 0 {name=C3 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -180 0 0 {name=l27 lab=top}
C {lab_pin.sym} 60 -120 0 0 {name=l28 lab=bot1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 700 -150 0 0 {name=x1a VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 640 -170 0 0 {name=l29 lab=p1b}
C {lab_pin.sym} 640 -130 0 0 {name=l30 lab=coarse1}
C {lab_pin.sym} 760 -150 0 0 {name=l31 lab=on_vcm1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -150 0 0 {name=x1b VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 860 -150 0 0 {name=l32 lab=on_vcm1}
C {lab_pin.sym} 940 -150 0 0 {name=l33 lab=on_vcm1_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 700 -50 0 0 {name=x1c VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 640 -70 0 0 {name=l34 lab=p2}
C {lab_pin.sym} 640 -30 0 0 {name=l35 lab=coarse1}
C {lab_pin.sym} 760 -50 0 0 {name=l36 lab=on_vdd1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=M1vn l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l37 lab=vcm_fe}
C {lab_pin.sym} 1080 -150 0 0 {name=l38 lab=on_vcm1}
C {lab_pin.sym} 1120 -120 0 0 {name=l39 lab=bot1}
C {lab_pin.sym} 1120 -150 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -150 0 0 {name=M1vp l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -120 0 0 {name=l41 lab=vcm_fe}
C {lab_pin.sym} 1240 -150 0 0 {name=l42 lab=on_vcm1_b}
C {lab_pin.sym} 1280 -180 0 0 {name=l43 lab=bot1}
C {lab_pin.sym} 1280 -150 0 0 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=M1d l=0.6e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -120 0 0 {name=l45 lab=bot1}
C {lab_pin.sym} 1480 -150 0 0 {name=l46 lab=on_vdd1_b}
C {lab_pin.sym} 1520 -180 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 1520 -150 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1700 -150 0 0 {name=C1w model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1700 -180 0 0 {name=l49 lab=bot1}
C {lab_pin.sym} 1700 -120 0 0 {name=l50 lab=vssa}
T {bit 2} 0 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C4 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l51 lab=top}
C {lab_pin.sym} 0 130 0 0 {name=l52 lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 60 100 0 0 {name=C5 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 70 0 0 {name=l53 lab=top}
C {lab_pin.sym} 60 130 0 0 {name=l54 lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 120 100 0 0 {name=C6 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l55 lab=top}
C {lab_pin.sym} 120 130 0 0 {name=l56 lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 180 100 0 0 {name=C7 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 70 0 0 {name=l57 lab=top}
C {lab_pin.sym} 180 130 0 0 {name=l58 lab=bot2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 700 100 0 0 {name=x2a VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 640 80 0 0 {name=l59 lab=p1b}
C {lab_pin.sym} 640 120 0 0 {name=l60 lab=coarse2}
C {lab_pin.sym} 760 100 0 0 {name=l61 lab=on_vcm2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 100 0 0 {name=x2b VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 860 100 0 0 {name=l62 lab=on_vcm2}
C {lab_pin.sym} 940 100 0 0 {name=l63 lab=on_vcm2_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 700 200 0 0 {name=x2c VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 640 180 0 0 {name=l64 lab=p2}
C {lab_pin.sym} 640 220 0 0 {name=l65 lab=coarse2}
C {lab_pin.sym} 760 200 0 0 {name=l66 lab=on_vdd2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M2vn l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l67 lab=vcm_fe}
C {lab_pin.sym} 1080 100 0 0 {name=l68 lab=on_vcm2}
C {lab_pin.sym} 1120 130 0 0 {name=l69 lab=bot2}
C {lab_pin.sym} 1120 100 0 0 {name=l70 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 100 0 0 {name=M2vp l=0.4e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l71 lab=vcm_fe}
C {lab_pin.sym} 1240 100 0 0 {name=l72 lab=on_vcm2_b}
C {lab_pin.sym} 1280 70 0 0 {name=l73 lab=bot2}
C {lab_pin.sym} 1280 100 0 0 {name=l74 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M2d l=0.6e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l75 lab=bot2}
C {lab_pin.sym} 1480 100 0 0 {name=l76 lab=on_vdd2_b}
C {lab_pin.sym} 1520 70 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 1520 100 0 0 {name=l78 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1700 100 0 0 {name=C2w model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l79 lab=bot2}
C {lab_pin.sym} 1700 130 0 0 {name=l80 lab=vssa}
T {bit 3} 0 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 350 0 0 {name=C8 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l81 lab=top}
C {lab_pin.sym} 0 380 0 0 {name=l82 lab=bot3}
C {sg13g2_pr/cap_cmim.sym} 60 350 0 0 {name=C9 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 320 0 0 {name=l83 lab=top}
C {lab_pin.sym} 60 380 0 0 {name=l84 lab=bot3}
C {sg13g2_pr/cap_cmim.sym} 120 350 0 0 {name=C10 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 320 0 0 {name=l85 lab=top}
C {lab_pin.sym} 120 380 0 0 {name=l86 lab=bot3}
C {sg13g2_pr/cap_cmim.sym} 180 350 0 0 {name=C11 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 320 0 0 {name=l87 lab=top}
C {lab_pin.sym} 180 380 0 0 {name=l88 lab=bot3}
C {sg13g2_pr/cap_cmim.sym} 240 350 0 0 {name=C12 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 320 0 0 {name=l89 lab=top}
C {lab_pin.sym} 240 380 0 0 {name=l90 lab=bot3}
C {sg13g2_pr/cap_cmim.sym} 300 350 0 0 {name=C13 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 320 0 0 {name=l91 lab=top}
C {lab_pin.sym} 300 380 0 0 {name=l92 lab=bot3}
C {sg13g2_pr/cap_cmim.sym} 360 350 0 0 {name=C14 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 320 0 0 {name=l93 lab=top}
C {lab_pin.sym} 360 380 0 0 {name=l94 lab=bot3}
C {sg13g2_pr/cap_cmim.sym} 420 350 0 0 {name=C15 model=cap_cmim w=16.27e-6 l=16.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 320 0 0 {name=l95 lab=top}
C {lab_pin.sym} 420 380 0 0 {name=l96 lab=bot3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 700 350 0 0 {name=x3a VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 640 330 0 0 {name=l97 lab=p1b}
C {lab_pin.sym} 640 370 0 0 {name=l98 lab=coarse3}
C {lab_pin.sym} 760 350 0 0 {name=l99 lab=on_vcm3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 350 0 0 {name=x3b VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 860 350 0 0 {name=l100 lab=on_vcm3}
C {lab_pin.sym} 940 350 0 0 {name=l101 lab=on_vcm3_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 700 450 0 0 {name=x3c VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 640 430 0 0 {name=l102 lab=p2}
C {lab_pin.sym} 640 470 0 0 {name=l103 lab=coarse3}
C {lab_pin.sym} 760 450 0 0 {name=l104 lab=on_vdd3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 350 0 0 {name=M3vn l=0.4e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 320 0 0 {name=l105 lab=vcm_fe}
C {lab_pin.sym} 1080 350 0 0 {name=l106 lab=on_vcm3}
C {lab_pin.sym} 1120 380 0 0 {name=l107 lab=bot3}
C {lab_pin.sym} 1120 350 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 350 0 0 {name=M3vp l=0.4e-6 w=16e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 380 0 0 {name=l109 lab=vcm_fe}
C {lab_pin.sym} 1240 350 0 0 {name=l110 lab=on_vcm3_b}
C {lab_pin.sym} 1280 320 0 0 {name=l111 lab=bot3}
C {lab_pin.sym} 1280 350 0 0 {name=l112 lab=vdda}
T {L 0.4 um: on at 0.54 V at ss_cold, tau under 5 ns on its bit} 1360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 350 0 0 {name=M3d l=0.6e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 380 0 0 {name=l113 lab=bot3}
C {lab_pin.sym} 1480 350 0 0 {name=l114 lab=on_vdd3_b}
C {lab_pin.sym} 1520 320 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 1520 350 0 0 {name=l116 lab=vdda}
T {0.5/0.6 um a unit: the bottom plates rise with about
the sensor lead's time constant, so the bank does not
kick sum_p ahead of the sensor's own charge} 1560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 350 0 0 {name=C3w model=cparasitic C=32f spiceprefix=X}
C {lab_pin.sym} 1700 320 0 0 {name=l117 lab=bot3}
C {lab_pin.sym} 1700 380 0 0 {name=l118 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1900 -400 0 0 {name=Ctw model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1900 -430 0 0 {name=l119 lab=top}
C {lab_pin.sym} 1900 -370 0 0 {name=l120 lab=vssa}
T {bank top plate wiring to the summing node} 1960 -420 0 0 0.2 0.2 {}
