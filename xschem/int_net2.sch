v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=ota_inp}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=ota_inn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=bit}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=bitb}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=int_rst}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vcm}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=ps}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=psb}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=pse}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=pseb}
C {iopin.sym} -400 -320 0 0 {name=p15 lab=pi}
C {iopin.sym} -400 -300 0 0 {name=p16 lab=pib}
C {iopin.sym} -400 -280 0 0 {name=p17 lab=vdda}
C {iopin.sym} -400 -260 0 0 {name=p18 lab=vssa}
T {second integrator: C_s 0.5 pF, C_fb 0.083 pF, C_int 1.0 pF, so a2 = 0.5 and a feedback of a1 a2 for the ideal second-order noise transfer} -400 -700 0 0 0.2 0.2 {}
T {p side} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=Csp model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=xs_p}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=ls_p}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=Cfp model=cap_cmim w=7.4e-6 l=7.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 0 {name=l3 lab=xs_p}
C {lab_pin.sym} 200 -370 0 0 {name=l4 lab=lf_p}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=Cip model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=l5 lab=ota_inn}
C {lab_pin.sym} 400 -370 0 0 {name=l6 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mlipn l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=ls_p}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=ps}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 20 -200 0 0 {name=l10 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=Mlipp l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -170 0 0 {name=l11 lab=ls_p}
C {lab_pin.sym} 140 -200 0 0 {name=l12 lab=psb}
C {lab_pin.sym} 180 -230 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=Mlcpn l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l15 lab=ls_p}
C {lab_pin.sym} 380 -200 0 0 {name=l16 lab=pi}
C {lab_pin.sym} 420 -170 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 420 -200 0 0 {name=l18 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=Mlcpp l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -170 0 0 {name=l19 lab=ls_p}
C {lab_pin.sym} 540 -200 0 0 {name=l20 lab=pib}
C {lab_pin.sym} 580 -230 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=Mxcpn l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l23 lab=xs_p}
C {lab_pin.sym} -20 -50 0 0 {name=l24 lab=pse}
C {lab_pin.sym} 20 -20 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} 20 -50 0 0 {name=l26 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -50 0 0 {name=Mxcpp l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -20 0 0 {name=l27 lab=xs_p}
C {lab_pin.sym} 140 -50 0 0 {name=l28 lab=pseb}
C {lab_pin.sym} 180 -80 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 180 -50 0 0 {name=l30 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=Mxvpn l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l31 lab=xs_p}
C {lab_pin.sym} 380 -50 0 0 {name=l32 lab=pi}
C {lab_pin.sym} 420 -20 0 0 {name=l33 lab=ota_inn}
C {lab_pin.sym} 420 -50 0 0 {name=l34 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -50 0 0 {name=Mxvpp l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -20 0 0 {name=l35 lab=xs_p}
C {lab_pin.sym} 540 -50 0 0 {name=l36 lab=pib}
C {lab_pin.sym} 580 -80 0 0 {name=l37 lab=ota_inn}
C {lab_pin.sym} 580 -50 0 0 {name=l38 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mfcpn l=0.4e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l39 lab=lf_p}
C {lab_pin.sym} -20 100 0 0 {name=l40 lab=ps}
C {lab_pin.sym} 20 130 0 0 {name=l41 lab=vcm}
C {lab_pin.sym} 20 100 0 0 {name=l42 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 100 0 0 {name=Mfcpp l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 130 0 0 {name=l43 lab=lf_p}
C {lab_pin.sym} 140 100 0 0 {name=l44 lab=psb}
C {lab_pin.sym} 180 70 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} 180 100 0 0 {name=l46 lab=vdda}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 -200 0 0 {name=xpu VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 740 -220 0 0 {name=l47 lab=bit}
C {lab_pin.sym} 740 -180 0 0 {name=l48 lab=pi}
C {lab_pin.sym} 860 -200 0 0 {name=l49 lab=to_vdd_p_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 -50 0 0 {name=xpd VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 740 -70 0 0 {name=l50 lab=bitb}
C {lab_pin.sym} 740 -30 0 0 {name=l51 lab=pi}
C {lab_pin.sym} 860 -50 0 0 {name=l52 lab=to_vss_p_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -50 0 0 {name=xpi VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 960 -50 0 0 {name=l53 lab=to_vss_p_b}
C {lab_pin.sym} 1040 -50 0 0 {name=l54 lab=to_vss_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=Mfup l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l55 lab=lf_p}
C {lab_pin.sym} 1180 -200 0 0 {name=l56 lab=to_vdd_p_b}
C {lab_pin.sym} 1220 -230 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1220 -200 0 0 {name=l58 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=Mfdp l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=l59 lab=lf_p}
C {lab_pin.sym} 1180 -50 0 0 {name=l60 lab=to_vss_p}
C {lab_pin.sym} 1220 -20 0 0 {name=l61 lab=vssa}
C {lab_pin.sym} 1220 -50 0 0 {name=l62 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Mrpn l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l63 lab=ota_inn}
C {lab_pin.sym} 780 100 0 0 {name=l64 lab=int_rst}
C {lab_pin.sym} 820 130 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 820 100 0 0 {name=l66 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 100 0 0 {name=Mrpp l=0.4e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 130 0 0 {name=l67 lab=ota_inn}
C {lab_pin.sym} 940 100 0 0 {name=l68 lab=int_rstb}
C {lab_pin.sym} 980 70 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 980 100 0 0 {name=l70 lab=vdda}
T {shorts C_int for the first cycle of a window} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -400 0 0 {name=Cwp model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 1500 -370 0 0 {name=l72 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1600 -400 0 0 {name=Cxp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 0 {name=l73 lab=ota_inn}
C {lab_pin.sym} 1600 -370 0 0 {name=l74 lab=vssa}
T {n side} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Csn model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l75 lab=xs_n}
C {lab_pin.sym} 0 430 0 0 {name=l76 lab=ls_n}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=Cfn model=cap_cmim w=7.4e-6 l=7.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l77 lab=xs_n}
C {lab_pin.sym} 200 430 0 0 {name=l78 lab=lf_n}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=Cin model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l79 lab=ota_inp}
C {lab_pin.sym} 400 430 0 0 {name=l80 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mlinn l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l81 lab=ls_n}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=ps}
C {lab_pin.sym} 20 630 0 0 {name=l83 lab=inn}
C {lab_pin.sym} 20 600 0 0 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=Mlinp l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 630 0 0 {name=l85 lab=ls_n}
C {lab_pin.sym} 140 600 0 0 {name=l86 lab=psb}
C {lab_pin.sym} 180 570 0 0 {name=l87 lab=inn}
C {lab_pin.sym} 180 600 0 0 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mlcnn l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l89 lab=ls_n}
C {lab_pin.sym} 380 600 0 0 {name=l90 lab=pi}
C {lab_pin.sym} 420 630 0 0 {name=l91 lab=vcm}
C {lab_pin.sym} 420 600 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=Mlcnp l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 630 0 0 {name=l93 lab=ls_n}
C {lab_pin.sym} 540 600 0 0 {name=l94 lab=pib}
C {lab_pin.sym} 580 570 0 0 {name=l95 lab=vcm}
C {lab_pin.sym} 580 600 0 0 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Mxcnn l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l97 lab=xs_n}
C {lab_pin.sym} -20 750 0 0 {name=l98 lab=pse}
C {lab_pin.sym} 20 780 0 0 {name=l99 lab=vcm}
C {lab_pin.sym} 20 750 0 0 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 750 0 0 {name=Mxcnp l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 780 0 0 {name=l101 lab=xs_n}
C {lab_pin.sym} 140 750 0 0 {name=l102 lab=pseb}
C {lab_pin.sym} 180 720 0 0 {name=l103 lab=vcm}
C {lab_pin.sym} 180 750 0 0 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=Mxvnn l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l105 lab=xs_n}
C {lab_pin.sym} 380 750 0 0 {name=l106 lab=pi}
C {lab_pin.sym} 420 780 0 0 {name=l107 lab=ota_inp}
C {lab_pin.sym} 420 750 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 750 0 0 {name=Mxvnp l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 780 0 0 {name=l109 lab=xs_n}
C {lab_pin.sym} 540 750 0 0 {name=l110 lab=pib}
C {lab_pin.sym} 580 720 0 0 {name=l111 lab=ota_inp}
C {lab_pin.sym} 580 750 0 0 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mfcnn l=0.4e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l113 lab=lf_n}
C {lab_pin.sym} -20 900 0 0 {name=l114 lab=ps}
C {lab_pin.sym} 20 930 0 0 {name=l115 lab=vcm}
C {lab_pin.sym} 20 900 0 0 {name=l116 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 900 0 0 {name=Mfcnp l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 930 0 0 {name=l117 lab=lf_n}
C {lab_pin.sym} 140 900 0 0 {name=l118 lab=psb}
C {lab_pin.sym} 180 870 0 0 {name=l119 lab=vcm}
C {lab_pin.sym} 180 900 0 0 {name=l120 lab=vdda}
T {the n side steers from the p side's gates, whose outputs are its own with bit and bitb swapped} 740 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 750 0 0 {name=xni VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 960 750 0 0 {name=l127 lab=to_vdd_p_b}
C {lab_pin.sym} 1040 750 0 0 {name=l128 lab=to_vss_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mfun l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l129 lab=lf_n}
C {lab_pin.sym} 1180 600 0 0 {name=l130 lab=to_vss_p_b}
C {lab_pin.sym} 1220 570 0 0 {name=l131 lab=vdda}
C {lab_pin.sym} 1220 600 0 0 {name=l132 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=Mfdn l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l133 lab=lf_n}
C {lab_pin.sym} 1180 750 0 0 {name=l134 lab=to_vss_n}
C {lab_pin.sym} 1220 780 0 0 {name=l135 lab=vssa}
C {lab_pin.sym} 1220 750 0 0 {name=l136 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Mrnn l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l137 lab=ota_inp}
C {lab_pin.sym} 780 900 0 0 {name=l138 lab=int_rst}
C {lab_pin.sym} 820 930 0 0 {name=l139 lab=outn}
C {lab_pin.sym} 820 900 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=Mrnp l=0.4e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 0 {name=l141 lab=ota_inp}
C {lab_pin.sym} 940 900 0 0 {name=l142 lab=int_rstb}
C {lab_pin.sym} 980 870 0 0 {name=l143 lab=outn}
C {lab_pin.sym} 980 900 0 0 {name=l144 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=Cwn model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l145 lab=outn}
C {lab_pin.sym} 1500 430 0 0 {name=l146 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=Cxn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l147 lab=ota_inp}
C {lab_pin.sym} 1600 430 0 0 {name=l148 lab=vssa}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 -400 0 0 {name=xri VDD=vdda VSS=vssa prefix=sg13g2_}
C {lab_pin.sym} 1760 -400 0 0 {name=l149 lab=int_rst}
C {lab_pin.sym} 1840 -400 0 0 {name=l150 lab=int_rstb}
C {sg13g2_pr/cap_cmim.sym} 2000 -400 0 0 {name=CLp model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 0 {name=l151 lab=outp}
C {lab_pin.sym} 2000 -370 0 0 {name=l152 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2200 -400 0 0 {name=CLn model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -430 0 0 {name=l153 lab=outn}
C {lab_pin.sym} 2200 -370 0 0 {name=l154 lab=vssa}
T {0.3 pF on each output: the larger folding sources of the resized OTA put
its folding pole near 40 MHz at a quarter of the current, and the load moves
the loop's crossing below it} 2000 -520 0 0 0.2 0.2 {}
