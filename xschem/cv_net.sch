v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=sense}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=sum_p}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=sum_n}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=ota_inp}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=ota_inn}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=outp}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vctrl}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vcm_fe}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=p1}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=p1b}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=p1e}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=p1eb}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=p2}
C {iopin.sym} -400 -320 0 0 {name=p15 lab=p2b}
C {iopin.sym} -400 -300 0 0 {name=p16 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p17 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Msr1 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=sense}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=p1}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=sr_mid}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vssa}
T {sense to vssa in phase 1 through two devices in series: full VGS, short L;
the pair adds little to the sensor's 2 kohm lead} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=Msr2 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l99 lab=sr_mid}
C {lab_pin.sym} -20 -700 0 0 {name=l100 lab=p1}
C {lab_pin.sym} 20 -670 0 0 {name=l101 lab=vssa}
C {lab_pin.sym} 20 -700 0 0 {name=l102 lab=vssa}
T {lower half of the sense reset: in phase 2 its 6.5 nA of leakage at ff and 85 C
is drawn from vcm_fe through the tie, not from the summing node} 60 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=Mstn l=0.3e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 0 {name=l103 lab=sr_mid}
C {lab_pin.sym} 280 -700 0 0 {name=l104 lab=p2}
C {lab_pin.sym} 320 -670 0 0 {name=l105 lab=vcm_fe}
C {lab_pin.sym} 320 -700 0 0 {name=l106 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -700 0 0 {name=Mstp l=0.3e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -670 0 0 {name=l107 lab=sr_mid}
C {lab_pin.sym} 440 -700 0 0 {name=l108 lab=p2b}
C {lab_pin.sym} 480 -730 0 0 {name=l109 lab=vcm_fe}
C {lab_pin.sym} 480 -700 0 0 {name=l110 lab=vdda}
T {tie of the middle node to vcm_fe in phase 2 alone, so the non-overlap gap keeps it
from ever meeting the reset: Msr1 then has only the summing node's few millivolts
from vcm_fe across it, with its gate more than half a volt below its source} 560 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=Mscn l=0.4e-6 w=16e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l5 lab=sense}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=p2}
C {lab_pin.sym} 320 -370 0 0 {name=l7 lab=sum_p}
C {lab_pin.sym} 320 -400 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -400 0 0 {name=Mscp l=0.4e-6 w=32e-6 ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -370 0 0 {name=l9 lab=sense}
C {lab_pin.sym} 440 -400 0 0 {name=l10 lab=p2b}
C {lab_pin.sym} 480 -430 0 0 {name=l11 lab=sum_p}
C {lab_pin.sym} 480 -400 0 0 {name=l12 lab=vdda}
T {sense to sum_p: at most 0.84 kohm at ss_cold from vssa to vdda, under the 1 kohm budget} 560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mrpn l=0.4e-6 w=8e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l13 lab=sum_p}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=p1e}
C {lab_pin.sym} 20 -170 0 0 {name=l15 lab=vcm_fe}
C {lab_pin.sym} 20 -200 0 0 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=Mrpp l=0.4e-6 w=16e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -170 0 0 {name=l17 lab=sum_p}
C {lab_pin.sym} 140 -200 0 0 {name=l18 lab=p1eb}
C {lab_pin.sym} 180 -230 0 0 {name=l19 lab=vcm_fe}
C {lab_pin.sym} 180 -200 0 0 {name=l20 lab=vdda}
T {L 0.4 um for 0.54 V at ss_cold} 260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mrnn l=0.4e-6 w=8e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=sum_n}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=p1e}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=vcm_fe}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=Mrnp l=0.4e-6 w=16e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l25 lab=sum_n}
C {lab_pin.sym} 140 0 0 0 {name=l26 lab=p1eb}
C {lab_pin.sym} 180 -30 0 0 {name=l27 lab=vcm_fe}
C {lab_pin.sym} 180 0 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CF model=cap_cmim w=39.95e-6 l=39.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l29 lab=sum_p}
C {lab_pin.sym} 700 -170 0 0 {name=l30 lab=fb_p}
T {C_F 2.4 pF on the sensor side alone: 0.25 V a side for 1 pF of signal} 760 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CL model=cap_cmim w=39.95e-6 l=39.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l31 lab=fb_n}
C {lab_pin.sym} 700 30 0 0 {name=l32 lab=vssa}
T {2.4 pF load on outn in place of a second C_F, so no charge reaches sum_n} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=Mfopn l=0.3e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l33 lab=fb_p}
C {lab_pin.sym} 880 -200 0 0 {name=l34 lab=p2}
C {lab_pin.sym} 920 -170 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 920 -200 0 0 {name=l36 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -200 0 0 {name=Mfopp l=0.3e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -170 0 0 {name=l37 lab=fb_p}
C {lab_pin.sym} 1040 -200 0 0 {name=l38 lab=p2b}
C {lab_pin.sym} 1080 -230 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1080 -200 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mfonn l=0.3e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=fb_n}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 920 30 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 0 0 0 {name=Mfonp l=0.3e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 30 0 0 {name=l45 lab=fb_n}
C {lab_pin.sym} 1040 0 0 0 {name=l46 lab=p2b}
C {lab_pin.sym} 1080 -30 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 1080 0 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=Mfrpn l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l49 lab=fb_p}
C {lab_pin.sym} 1280 -200 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 1320 -170 0 0 {name=l51 lab=vcm_fe}
C {lab_pin.sym} 1320 -200 0 0 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -200 0 0 {name=Mfrpp l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -170 0 0 {name=l53 lab=fb_p}
C {lab_pin.sym} 1440 -200 0 0 {name=l54 lab=p1b}
C {lab_pin.sym} 1480 -230 0 0 {name=l55 lab=vcm_fe}
C {lab_pin.sym} 1480 -200 0 0 {name=l56 lab=vdda}
T {output plate to vcm_fe in phase 1} 1560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mfrnn l=0.4e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l57 lab=fb_n}
C {lab_pin.sym} 1280 0 0 0 {name=l58 lab=p1}
C {lab_pin.sym} 1320 30 0 0 {name=l59 lab=vcm_fe}
C {lab_pin.sym} 1320 0 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=Mfrnp l=0.4e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l61 lab=fb_n}
C {lab_pin.sym} 1440 0 0 0 {name=l62 lab=p1b}
C {lab_pin.sym} 1480 -30 0 0 {name=l63 lab=vcm_fe}
C {lab_pin.sym} 1480 0 0 0 {name=l64 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 700 250 0 0 {name=CDp model=cap_cmim w=44.67e-6 l=44.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 220 0 0 {name=l65 lab=ota_inn}
C {lab_pin.sym} 700 280 0 0 {name=l66 lab=sum_p}
T {C_CDS 3.0 pF: ten times the OTA input, top plate on the OTA side} 760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=CDn model=cap_cmim w=44.67e-6 l=44.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l67 lab=ota_inp}
C {lab_pin.sym} 900 280 0 0 {name=l68 lab=sum_n}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=CA model=cap_cmim w=25.78e-6 l=25.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l69 lab=sum_p}
C {lab_pin.sym} 700 530 0 0 {name=l70 lab=ca_bot}
T {C_A 1.0 pF} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mavn l=0.3e-6 w=4e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l71 lab=ca_bot}
C {lab_pin.sym} 880 500 0 0 {name=l72 lab=p1}
C {lab_pin.sym} 920 530 0 0 {name=l73 lab=vctrl}
C {lab_pin.sym} 920 500 0 0 {name=l74 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 500 0 0 {name=Mavp l=0.3e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 530 0 0 {name=l75 lab=ca_bot}
C {lab_pin.sym} 1040 500 0 0 {name=l76 lab=p1b}
C {lab_pin.sym} 1080 470 0 0 {name=l77 lab=vctrl}
C {lab_pin.sym} 1080 500 0 0 {name=l78 lab=vdda}
T {bottom to Vctrl in phase 1, 0.16 to 0.59 V} 1160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=Mad l=0.5e-6 w=1.0e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 530 0 0 {name=l79 lab=ca_bot}
C {lab_pin.sym} 1280 500 0 0 {name=l80 lab=p2b}
C {lab_pin.sym} 1320 470 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 1320 500 0 0 {name=l82 lab=vdda}
T {bottom to vdda in phase 2, 1.0/0.5 um: the plate rises nearly as fast as the bank's,
which balances the early error of rising and falling steps; a stronger device slows rising steps at ff, 85 C} 1360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 750 0 0 {name=CM0 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 720 0 0 {name=l83 lab=sum_n}
C {lab_pin.sym} 700 780 0 0 {name=l84 lab=vssa}
T {10 pF in all: sum_n holds its phase-1 value through phase 2} 760 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 750 0 0 {name=CM1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l85 lab=sum_n}
C {lab_pin.sym} 900 780 0 0 {name=l86 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1700 -200 0 0 {name=Cwsp model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l87 lab=sum_p}
C {lab_pin.sym} 1700 -170 0 0 {name=l88 lab=vssa}
T {summing nodes run to the sensor pad and the bank} 1760 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -200 0 0 {name=Cwsn model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=l89 lab=sum_n}
C {lab_pin.sym} 1800 -170 0 0 {name=l90 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1900 -200 0 0 {name=Cwse model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 0 {name=l91 lab=sense}
C {lab_pin.sym} 1900 -170 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2000 -200 0 0 {name=Cwop model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 2000 -170 0 0 {name=l94 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 -200 0 0 {name=Cwon model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 2100 -170 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2200 -200 0 0 {name=Cwca model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 0 {name=l97 lab=ca_bot}
C {lab_pin.sym} 2200 -170 0 0 {name=l98 lab=vssa}
