v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -740 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -710 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -680 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=iref}
C {iopin.sym} -400 -620 0 0 {name=p7 lab=az}
C {iopin.sym} -400 -590 0 0 {name=p8 lab=azb}
C {iopin.sym} -400 -560 0 0 {name=p9 lab=p1}
C {iopin.sym} -400 -530 0 0 {name=p10 lab=p1b}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=p2}
C {iopin.sym} -400 -470 0 0 {name=p12 lab=p2b}
C {iopin.sym} -400 -440 0 0 {name=p13 lab=vdda}
C {iopin.sym} -400 -410 0 0 {name=p14 lab=vssa}
T {bias from iref} 0 -890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MREF
l=2u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -770 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 -800 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {iref diode, 16 fingers of 4/2 um; every nmos current is a multiple of its finger} 70 -825 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -800 0 0 {name=MTAIL
l=2u
w=448u
ng=112
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -830 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 -770 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 -800 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 720 -800 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {tail, 112 fingers: 140 uA at 20 uA iref} 770 -825 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -800 0 0 {name=MB3
l=2u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -830 0 1 {name=l9 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1420 -770 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 -800 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1420 -800 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {pcas branch sink, 4 fingers} 1470 -825 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -800 0 0 {name=MPCG
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -830 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 -770 0 1 {name=l14 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2080 -800 0 0 {name=l15 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2120 -800 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {narrow diode: pcas sits about 0.15 V below the cascode need, which is the pmos source headroom} 2170 -825 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -580 0 0 {name=MB1
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -610 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -550 0 1 {name=l18 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -20 -580 0 0 {name=l19 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 -580 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {copy of MPCG feeds the ncas diode, so ncas needs no pbias} 70 -605 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -580 0 0 {name=MNCG
l=2u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -610 0 1 {name=l21 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 720 -550 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 -580 0 0 {name=l23 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 720 -580 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {narrow diode: ncas leaves about 0.15 V on the sinks} 770 -605 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -580 0 0 {name=MB2
l=2u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -610 0 1 {name=l25 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1420 -550 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 -580 0 0 {name=l27 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1420 -580 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {pbias sink, 12 fingers (15 uA at 20 uA iref)} 1470 -605 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -580 0 0 {name=MB2C
l=2u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -610 0 1 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2120 -550 0 1 {name=l30 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 2080 -580 0 0 {name=l31 sig_type=std_logic lab=vbic}
C {lab_pin.sym} 2120 -580 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {matched in density to MICG, so MB2 sits at the tail's drain voltage and copies the tail exactly} 2170 -605 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MPB
l=0.5u
w=82.5u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -390 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -330 0 1 {name=l34 sig_type=std_logic lab=pbd}
C {lab_pin.sym} -20 -360 0 0 {name=l35 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -360 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {pbias diode, 15 fingers of 5.5/0.5 um at 1 uA each} 70 -385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -360 0 0 {name=MPBC
l=0.5u
w=105u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -390 0 1 {name=l37 sig_type=std_logic lab=pbd}
C {lab_pin.sym} 720 -330 0 1 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 680 -360 0 0 {name=l39 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 720 -360 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {copy of the pmos cascode closes the diode below it, so MPB sees the folding node's drain voltage} 770 -385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -360 0 0 {name=MB4
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -390 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 -330 0 1 {name=l42 sig_type=std_logic lab=vbic}
C {lab_pin.sym} 1380 -360 0 0 {name=l43 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1420 -360 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {half a copy of MPCG: about 3 uA into MICG} 1470 -385 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -360 0 0 {name=MICG
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -390 0 1 {name=l45 sig_type=std_logic lab=vbic}
C {lab_pin.sym} 2120 -330 0 1 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 -360 0 0 {name=l47 sig_type=std_logic lab=vbic}
C {lab_pin.sym} 2120 -360 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {narrow diode on the tail: the input pair keeps about 0.2 V of drain-source voltage at any input common mode} 2170 -385 0 0 0.16 0.16 {}
T {signal path} 0 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M1
l=0.5u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 50 0 1 {name=l49 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 20 110 0 1 {name=l50 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 80 0 0 {name=l51 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 80 0 1 {name=l52 sig_type=std_logic lab=vssa}
T {input pair: weak inversion for gm 0.95 mS at ss_hot, L 0.5 um keeps the gate near 0.17 pF} 70 55 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=M2
l=0.5u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 50 0 1 {name=l53 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 720 110 0 1 {name=l54 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 80 0 0 {name=l55 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 80 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {input pair} 770 55 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=M1C
l=0.5u
w=50u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 50 0 1 {name=l57 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1420 110 0 1 {name=l58 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 1380 80 0 0 {name=l59 sig_type=std_logic lab=vbic}
C {lab_pin.sym} 1420 80 0 1 {name=l60 sig_type=std_logic lab=vssa}
T {input cascode lifts the input pair's poor drain resistance out of the folding node} 1470 55 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 80 0 0 {name=M2C
l=0.5u
w=50u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 50 0 1 {name=l61 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2120 110 0 1 {name=l62 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 2080 80 0 0 {name=l63 sig_type=std_logic lab=vbic}
C {lab_pin.sym} 2120 80 0 1 {name=l64 sig_type=std_logic lab=vssa}
T {input cascode} 2170 55 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPFP
l=0.5u
w=335.5u
ng=61
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 330 0 1 {name=l66 sig_type=std_logic lab=fp}
C {lab_pin.sym} -20 300 0 0 {name=l67 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 300 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {fixed part of the folding source, 61 fingers: wide for 0.13 V saturation at ss_hot} 70 275 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPXP
l=0.5u
w=115.5u
ng=21
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 270 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 330 0 1 {name=l70 sig_type=std_logic lab=fp}
C {lab_pin.sym} 680 300 0 0 {name=l71 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 720 300 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {cmfb-controlled quarter, 21 fingers: small gate load on vctl} 770 275 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPFN
l=0.5u
w=335.5u
ng=61
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 330 0 1 {name=l74 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1380 300 0 0 {name=l75 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 300 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {fixed folding source} 1470 275 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPXN
l=0.5u
w=115.5u
ng=21
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 270 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 330 0 1 {name=l78 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2080 300 0 0 {name=l79 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 2120 300 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {cmfb-controlled folding source} 2170 275 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M5
l=0.5u
w=105u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l81 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 550 0 1 {name=l82 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 520 0 0 {name=l83 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 520 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {pmos cascode: wide for low saturation voltage, L 0.5 um keeps the folding pole high} 70 495 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=M6
l=0.5u
w=105u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 490 0 1 {name=l85 sig_type=std_logic lab=fn}
C {lab_pin.sym} 720 550 0 1 {name=l86 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 520 0 0 {name=l87 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 720 520 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {pmos cascode} 770 495 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=M7
l=2u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 490 0 1 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 550 0 1 {name=l90 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1380 520 0 0 {name=l91 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1420 520 0 1 {name=l92 sig_type=std_logic lab=vssa}
T {nmos cascode, long for output resistance} 1470 495 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=M8
l=2u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 490 0 1 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 550 0 1 {name=l94 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2080 520 0 0 {name=l95 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2120 520 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {nmos cascode} 2170 495 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=M9
l=2u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 710 0 1 {name=l97 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 770 0 1 {name=l98 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 740 0 0 {name=l99 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 740 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {sink, 12 fingers: 15 uA, low cascode current for gain} 70 715 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 740 0 0 {name=M10
l=2u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 710 0 1 {name=l101 sig_type=std_logic lab=sn}
C {lab_pin.sym} 720 770 0 1 {name=l102 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 740 0 0 {name=l103 sig_type=std_logic lab=iref}
C {lab_pin.sym} 720 740 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {sink} 770 715 0 0 0.16 0.16 {}
T {switched-capacitor cmfb: p1 hangs Cs on the outputs, p2 recharges it to vcm - pbias} 0 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1180 0 0 {name=CCP
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1150 0 1 {name=l105 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 0 1210 0 1 {name=l106 sig_type=std_logic lab=outp}
T {Cc 0.3 pF, against about 0.8 pF of vctl gate} 40 1160 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 350 1180 0 0 {name=CCN
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 350 1150 0 1 {name=l107 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 350 1210 0 1 {name=l108 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 700 1180 0 0 {name=CSP
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 700 1150 0 1 {name=l109 sig_type=std_logic lab=stp}
C {lab_pin.sym} 700 1210 0 1 {name=l110 sig_type=std_logic lab=sbp}
T {Cs 0.15 pF, half of Cc} 740 1160 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1050 1180 0 0 {name=CSN
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1050 1150 0 1 {name=l111 sig_type=std_logic lab=stn}
C {lab_pin.sym} 1050 1210 0 1 {name=l112 sig_type=std_logic lab=sbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MS0N
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 1 {name=l113 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 20 1430 0 1 {name=l114 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1400 0 0 {name=l115 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 1400 0 1 {name=l116 sig_type=std_logic lab=vssa}
T {cmfb switch, L 0.5 um for ss_cold at mid-rail} 70 1375 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MS0P
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1370 0 1 {name=l117 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 1430 0 1 {name=l118 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 280 1400 0 0 {name=l119 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 320 1400 0 1 {name=l120 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MS1P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1370 0 1 {name=l121 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1020 1430 0 1 {name=l122 sig_type=std_logic lab=stp}
C {lab_pin.sym} 980 1400 0 0 {name=l123 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1020 1400 0 1 {name=l124 sig_type=std_logic lab=vdda}
T {vctl and pbias sit near vdda - 0.4 V, where a small pmos alone is on and injects little} 1070 1375 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MS2N
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1370 0 1 {name=l125 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 1420 1430 0 1 {name=l126 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 1400 0 0 {name=l127 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 1400 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1400 0 0 {name=MS2P
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 1370 0 1 {name=l129 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 1430 0 1 {name=l130 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 1680 1400 0 0 {name=l131 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1720 1400 0 1 {name=l132 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=MS3P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1370 0 1 {name=l133 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2420 1430 0 1 {name=l134 sig_type=std_logic lab=stp}
C {lab_pin.sym} 2380 1400 0 0 {name=l135 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2420 1400 0 1 {name=l136 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MS4N
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1590 0 1 {name=l137 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 20 1650 0 1 {name=l138 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1620 0 0 {name=l139 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 1620 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1620 0 0 {name=MS4P
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1590 0 1 {name=l141 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 1650 0 1 {name=l142 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 280 1620 0 0 {name=l143 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 320 1620 0 1 {name=l144 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1620 0 0 {name=MS5P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1590 0 1 {name=l145 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1020 1650 0 1 {name=l146 sig_type=std_logic lab=stn}
C {lab_pin.sym} 980 1620 0 0 {name=l147 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1020 1620 0 1 {name=l148 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1620 0 0 {name=MS6N
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1590 0 1 {name=l149 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 1420 1650 0 1 {name=l150 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 1620 0 0 {name=l151 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 1620 0 1 {name=l152 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1620 0 0 {name=MS6P
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 1590 0 1 {name=l153 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 1650 0 1 {name=l154 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 1680 1620 0 0 {name=l155 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1720 1620 0 1 {name=l156 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1620 0 0 {name=MS7P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1590 0 1 {name=l157 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2420 1650 0 1 {name=l158 sig_type=std_logic lab=stn}
C {lab_pin.sym} 2380 1620 0 0 {name=l159 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2420 1620 0 1 {name=l160 sig_type=std_logic lab=vdda}
T {cds switches, on while az is high} 0 1970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=MAZ1N
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2030 0 1 {name=l161 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 2090 0 1 {name=l162 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 2060 0 0 {name=l163 sig_type=std_logic lab=az}
C {lab_pin.sym} 20 2060 0 1 {name=l164 sig_type=std_logic lab=vssa}
T {about 1 kohm at ss_cold with 0.54 V on both ends} 70 2035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2060 0 0 {name=MAZ1P
l=0.5u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 2030 0 1 {name=l165 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 2090 0 1 {name=l166 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 2060 0 0 {name=l167 sig_type=std_logic lab=azb}
C {lab_pin.sym} 320 2060 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2060 0 0 {name=MAZ2N
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 2030 0 1 {name=l169 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 2090 0 1 {name=l170 sig_type=std_logic lab=inp}
C {lab_pin.sym} 680 2060 0 0 {name=l171 sig_type=std_logic lab=az}
C {lab_pin.sym} 720 2060 0 1 {name=l172 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2060 0 0 {name=MAZ2P
l=0.5u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2030 0 1 {name=l173 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 2090 0 1 {name=l174 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 2060 0 0 {name=l175 sig_type=std_logic lab=azb}
C {lab_pin.sym} 1020 2060 0 1 {name=l176 sig_type=std_logic lab=vdda}
T {wire loads} 0 2190 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2280 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2250 0 1 {name=l177 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 2310 0 1 {name=l178 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 150 2280 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 2250 0 1 {name=l179 sig_type=std_logic lab=outn}
C {lab_pin.sym} 150 2310 0 1 {name=l180 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 2280 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 300 2250 0 1 {name=l181 sig_type=std_logic lab=fp}
C {lab_pin.sym} 300 2310 0 1 {name=l182 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 2280 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 450 2250 0 1 {name=l183 sig_type=std_logic lab=fn}
C {lab_pin.sym} 450 2310 0 1 {name=l184 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 2280 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2250 0 1 {name=l185 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 2310 0 1 {name=l186 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 750 2280 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 2250 0 1 {name=l187 sig_type=std_logic lab=inn}
C {lab_pin.sym} 750 2310 0 1 {name=l188 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 2280 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 2250 0 1 {name=l189 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 900 2310 0 1 {name=l190 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1050 2280 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1050 2250 0 1 {name=l191 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1050 2310 0 1 {name=l192 sig_type=std_logic lab=vssa}
