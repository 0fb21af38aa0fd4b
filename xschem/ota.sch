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
N 20 -830 20 -860 {lab=iref}
C {lab_pin.sym} 20 -860 0 1 {name=l1 sig_type=std_logic lab=iref}
N 20 -770 20 -740 {lab=vssa}
C {lab_pin.sym} 20 -740 0 1 {name=l2 sig_type=std_logic lab=vssa}
N -20 -800 -60 -800 {lab=iref}
C {lab_pin.sym} -60 -800 0 0 {name=l3 sig_type=std_logic lab=iref}
N 20 -800 120 -800 {lab=vssa}
C {lab_pin.sym} 120 -800 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {iref diode, 16 fingers of 4/2 um; every nmos
current is a multiple of its finger} 190 -840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -800 0 0 {name=MTAIL
l=2u
w=576u
ng=144
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 -830 920 -860 {lab=tail}
C {lab_pin.sym} 920 -860 0 1 {name=l5 sig_type=std_logic lab=tail}
N 920 -770 920 -740 {lab=vssa}
C {lab_pin.sym} 920 -740 0 1 {name=l6 sig_type=std_logic lab=vssa}
N 880 -800 840 -800 {lab=iref}
C {lab_pin.sym} 840 -800 0 0 {name=l7 sig_type=std_logic lab=iref}
N 920 -800 1020 -800 {lab=vssa}
C {lab_pin.sym} 1020 -800 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {tail, 144 fingers: 180 uA at 20 uA iref} 1090 -840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -800 0 0 {name=MB3
l=2u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 -830 1820 -860 {lab=pcas}
C {lab_pin.sym} 1820 -860 0 1 {name=l9 sig_type=std_logic lab=pcas}
N 1820 -770 1820 -740 {lab=vssa}
C {lab_pin.sym} 1820 -740 0 1 {name=l10 sig_type=std_logic lab=vssa}
N 1780 -800 1740 -800 {lab=iref}
C {lab_pin.sym} 1740 -800 0 0 {name=l11 sig_type=std_logic lab=iref}
N 1820 -800 1920 -800 {lab=vssa}
C {lab_pin.sym} 1920 -800 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {4 fingers: 5 uA for the pcas diode} 1990 -840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -800 0 0 {name=MPCG
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2720 -830 2720 -860 {lab=vdda}
C {lab_pin.sym} 2720 -860 0 1 {name=l13 sig_type=std_logic lab=vdda}
N 2720 -770 2720 -740 {lab=pcas}
C {lab_pin.sym} 2720 -740 0 1 {name=l14 sig_type=std_logic lab=pcas}
N 2680 -800 2640 -800 {lab=pcas}
C {lab_pin.sym} 2640 -800 0 0 {name=l15 sig_type=std_logic lab=pcas}
N 2720 -800 2820 -800 {lab=vdda}
C {lab_pin.sym} 2820 -800 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {narrow diode sets pcas low enough to leave about
0.15 V across the folding sources} 2890 -840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=MB1
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -550 20 -580 {lab=vdda}
C {lab_pin.sym} 20 -580 0 1 {name=l17 sig_type=std_logic lab=vdda}
N 20 -490 20 -460 {lab=ncas}
C {lab_pin.sym} 20 -460 0 1 {name=l18 sig_type=std_logic lab=ncas}
N -20 -520 -60 -520 {lab=pcas}
C {lab_pin.sym} -60 -520 0 0 {name=l19 sig_type=std_logic lab=pcas}
N 20 -520 120 -520 {lab=vdda}
C {lab_pin.sym} 120 -520 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {copy of MPCG feeds the ncas diode, so ncas needs
no pbias} 190 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -520 0 0 {name=MNCG
l=2u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 -550 920 -580 {lab=ncas}
C {lab_pin.sym} 920 -580 0 1 {name=l21 sig_type=std_logic lab=ncas}
N 920 -490 920 -460 {lab=vssa}
C {lab_pin.sym} 920 -460 0 1 {name=l22 sig_type=std_logic lab=vssa}
N 880 -520 840 -520 {lab=ncas}
C {lab_pin.sym} 840 -520 0 0 {name=l23 sig_type=std_logic lab=ncas}
N 920 -520 1020 -520 {lab=vssa}
C {lab_pin.sym} 1020 -520 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {narrow diode: ncas leaves about 0.15 V on the
sinks at ss_hot} 1090 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -520 0 0 {name=MB2
l=2u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 -550 1820 -580 {lab=nb2}
C {lab_pin.sym} 1820 -580 0 1 {name=l25 sig_type=std_logic lab=nb2}
N 1820 -490 1820 -460 {lab=vssa}
C {lab_pin.sym} 1820 -460 0 1 {name=l26 sig_type=std_logic lab=vssa}
N 1780 -520 1740 -520 {lab=iref}
C {lab_pin.sym} 1740 -520 0 0 {name=l27 sig_type=std_logic lab=iref}
N 1820 -520 1920 -520 {lab=vssa}
C {lab_pin.sym} 1920 -520 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {pbias sink, 12 fingers (15 uA at 20 uA iref)} 1990 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -520 0 0 {name=MB2C
l=2u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2720 -550 2720 -580 {lab=pbias}
C {lab_pin.sym} 2720 -580 0 1 {name=l29 sig_type=std_logic lab=pbias}
N 2720 -490 2720 -460 {lab=nb2}
C {lab_pin.sym} 2720 -460 0 1 {name=l30 sig_type=std_logic lab=nb2}
N 2680 -520 2640 -520 {lab=vbic}
C {lab_pin.sym} 2640 -520 0 0 {name=l31 sig_type=std_logic lab=vbic}
N 2720 -520 2820 -520 {lab=vssa}
C {lab_pin.sym} 2820 -520 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {matched in density to MICG, so MB2 sits at the
tail's drain voltage and copies the tail exactly} 2890 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPB
l=0.5u
w=82.5u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -270 20 -300 {lab=vdda}
C {lab_pin.sym} 20 -300 0 1 {name=l33 sig_type=std_logic lab=vdda}
N 20 -210 20 -180 {lab=pbd}
C {lab_pin.sym} 20 -180 0 1 {name=l34 sig_type=std_logic lab=pbd}
N -20 -240 -60 -240 {lab=pbias}
C {lab_pin.sym} -60 -240 0 0 {name=l35 sig_type=std_logic lab=pbias}
N 20 -240 120 -240 {lab=vdda}
C {lab_pin.sym} 120 -240 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {pbias diode, 15 fingers of 5.5/0.5 um at 1 uA
each} 190 -280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=MPBC
l=0.5u
w=105u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -270 920 -300 {lab=pbd}
C {lab_pin.sym} 920 -300 0 1 {name=l37 sig_type=std_logic lab=pbd}
N 920 -210 920 -180 {lab=pbias}
C {lab_pin.sym} 920 -180 0 1 {name=l38 sig_type=std_logic lab=pbias}
N 880 -240 840 -240 {lab=pcas}
C {lab_pin.sym} 840 -240 0 0 {name=l39 sig_type=std_logic lab=pcas}
N 920 -240 1020 -240 {lab=vdda}
C {lab_pin.sym} 1020 -240 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {copy of the pmos cascode closes the diode below
it, so MPB sees the folding node's drain voltage} 1090 -280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -240 0 0 {name=MB4
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 -270 1820 -300 {lab=vdda}
C {lab_pin.sym} 1820 -300 0 1 {name=l41 sig_type=std_logic lab=vdda}
N 1820 -210 1820 -180 {lab=vbic}
C {lab_pin.sym} 1820 -180 0 1 {name=l42 sig_type=std_logic lab=vbic}
N 1780 -240 1740 -240 {lab=pcas}
C {lab_pin.sym} 1740 -240 0 0 {name=l43 sig_type=std_logic lab=pcas}
N 1820 -240 1920 -240 {lab=vdda}
C {lab_pin.sym} 1920 -240 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {half a copy of MPCG: about 3 uA into MICG} 1990 -280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -240 0 0 {name=MICG
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2720 -270 2720 -300 {lab=vbic}
C {lab_pin.sym} 2720 -300 0 1 {name=l45 sig_type=std_logic lab=vbic}
N 2720 -210 2720 -180 {lab=tail}
C {lab_pin.sym} 2720 -180 0 1 {name=l46 sig_type=std_logic lab=tail}
N 2680 -240 2640 -240 {lab=vbic}
C {lab_pin.sym} 2640 -240 0 0 {name=l47 sig_type=std_logic lab=vbic}
N 2720 -240 2820 -240 {lab=vssa}
C {lab_pin.sym} 2820 -240 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {narrow diode on the tail: the input pair keeps
about 0.2 V of drain-source voltage at any input
common mode} 2890 -280 0 0 0.16 0.16 {}
T {signal path} 0 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M1
l=0.4u
w=150u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 290 20 260 {lab=d1p}
C {lab_pin.sym} 20 260 0 1 {name=l49 sig_type=std_logic lab=d1p}
N 20 350 20 380 {lab=tail}
C {lab_pin.sym} 20 380 0 1 {name=l50 sig_type=std_logic lab=tail}
N -20 320 -60 320 {lab=inp}
C {lab_pin.sym} -60 320 0 0 {name=l51 sig_type=std_logic lab=inp}
N 20 320 120 320 {lab=vssa}
C {lab_pin.sym} 120 320 0 1 {name=l52 sig_type=std_logic lab=vssa}
T {input pair: weak inversion for 1.85 mS at ss_hot,
L 0.4 um keeps the input near 0.3 pF} 190 280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=M2
l=0.4u
w=150u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 290 920 260 {lab=d1n}
C {lab_pin.sym} 920 260 0 1 {name=l53 sig_type=std_logic lab=d1n}
N 920 350 920 380 {lab=tail}
C {lab_pin.sym} 920 380 0 1 {name=l54 sig_type=std_logic lab=tail}
N 880 320 840 320 {lab=inn}
C {lab_pin.sym} 840 320 0 0 {name=l55 sig_type=std_logic lab=inn}
N 920 320 1020 320 {lab=vssa}
C {lab_pin.sym} 1020 320 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {input pair, same as M1} 1090 280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=M1C
l=0.5u
w=50u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 290 1820 260 {lab=fp}
C {lab_pin.sym} 1820 260 0 1 {name=l57 sig_type=std_logic lab=fp}
N 1820 350 1820 380 {lab=d1p}
C {lab_pin.sym} 1820 380 0 1 {name=l58 sig_type=std_logic lab=d1p}
N 1780 320 1740 320 {lab=vbic}
C {lab_pin.sym} 1740 320 0 0 {name=l59 sig_type=std_logic lab=vbic}
N 1820 320 1920 320 {lab=vssa}
C {lab_pin.sym} 1920 320 0 1 {name=l60 sig_type=std_logic lab=vssa}
T {input cascode lifts the input pair's poor drain
resistance out of the folding node} 1990 280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 320 0 0 {name=M2C
l=0.5u
w=50u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2720 290 2720 260 {lab=fn}
C {lab_pin.sym} 2720 260 0 1 {name=l61 sig_type=std_logic lab=fn}
N 2720 350 2720 380 {lab=d1n}
C {lab_pin.sym} 2720 380 0 1 {name=l62 sig_type=std_logic lab=d1n}
N 2680 320 2640 320 {lab=vbic}
C {lab_pin.sym} 2640 320 0 0 {name=l63 sig_type=std_logic lab=vbic}
N 2720 320 2820 320 {lab=vssa}
C {lab_pin.sym} 2820 320 0 1 {name=l64 sig_type=std_logic lab=vssa}
T {input cascode, same as M1C} 2890 280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPFP
l=0.5u
w=418u
ng=76
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 570 20 540 {lab=vdda}
C {lab_pin.sym} 20 540 0 1 {name=l65 sig_type=std_logic lab=vdda}
N 20 630 20 660 {lab=fp}
C {lab_pin.sym} 20 660 0 1 {name=l66 sig_type=std_logic lab=fp}
N -20 600 -60 600 {lab=pbias}
C {lab_pin.sym} -60 600 0 0 {name=l67 sig_type=std_logic lab=pbias}
N 20 600 120 600 {lab=vdda}
C {lab_pin.sym} 120 600 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {fixed part of the folding source, 76 fingers:
wide for 0.13 V saturation at ss_hot} 190 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPXP
l=0.5u
w=220u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 570 920 540 {lab=vdda}
C {lab_pin.sym} 920 540 0 1 {name=l69 sig_type=std_logic lab=vdda}
N 920 630 920 660 {lab=fp}
C {lab_pin.sym} 920 660 0 1 {name=l70 sig_type=std_logic lab=fp}
N 880 600 840 600 {lab=vctl}
C {lab_pin.sym} 840 600 0 0 {name=l71 sig_type=std_logic lab=vctl}
N 920 600 1020 600 {lab=vdda}
C {lab_pin.sym} 1020 600 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {cmfb-controlled share, 40 of 116 fingers: with
vctl at pbias the two carry 90 uA of tail and 30 uA
of sink, and the share lets the cmfb pull the
outputs down} 1090 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPFN
l=0.5u
w=418u
ng=76
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 570 1820 540 {lab=vdda}
C {lab_pin.sym} 1820 540 0 1 {name=l73 sig_type=std_logic lab=vdda}
N 1820 630 1820 660 {lab=fn}
C {lab_pin.sym} 1820 660 0 1 {name=l74 sig_type=std_logic lab=fn}
N 1780 600 1740 600 {lab=pbias}
C {lab_pin.sym} 1740 600 0 0 {name=l75 sig_type=std_logic lab=pbias}
N 1820 600 1920 600 {lab=vdda}
C {lab_pin.sym} 1920 600 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {fixed folding source, same as MPFP} 1990 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=MPXN
l=0.5u
w=220u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2720 570 2720 540 {lab=vdda}
C {lab_pin.sym} 2720 540 0 1 {name=l77 sig_type=std_logic lab=vdda}
N 2720 630 2720 660 {lab=fn}
C {lab_pin.sym} 2720 660 0 1 {name=l78 sig_type=std_logic lab=fn}
N 2680 600 2640 600 {lab=vctl}
C {lab_pin.sym} 2640 600 0 0 {name=l79 sig_type=std_logic lab=vctl}
N 2720 600 2820 600 {lab=vdda}
C {lab_pin.sym} 2820 600 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {cmfb-controlled source, same as MPXP} 2890 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M5
l=0.5u
w=210u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 850 20 820 {lab=fp}
C {lab_pin.sym} 20 820 0 1 {name=l81 sig_type=std_logic lab=fp}
N 20 910 20 940 {lab=outn}
C {lab_pin.sym} 20 940 0 1 {name=l82 sig_type=std_logic lab=outn}
N -20 880 -60 880 {lab=pcas}
C {lab_pin.sym} -60 880 0 0 {name=l83 sig_type=std_logic lab=pcas}
N 20 880 120 880 {lab=vdda}
C {lab_pin.sym} 120 880 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {pmos cascode: wide for low saturation voltage, L
0.5 um keeps the folding pole high} 190 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=M6
l=0.5u
w=210u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 850 920 820 {lab=fn}
C {lab_pin.sym} 920 820 0 1 {name=l85 sig_type=std_logic lab=fn}
N 920 910 920 940 {lab=outp}
C {lab_pin.sym} 920 940 0 1 {name=l86 sig_type=std_logic lab=outp}
N 880 880 840 880 {lab=pcas}
C {lab_pin.sym} 840 880 0 0 {name=l87 sig_type=std_logic lab=pcas}
N 920 880 1020 880 {lab=vdda}
C {lab_pin.sym} 1020 880 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {pmos cascode, same as M5} 1090 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=M7
l=2u
w=96u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 850 1820 820 {lab=outn}
C {lab_pin.sym} 1820 820 0 1 {name=l89 sig_type=std_logic lab=outn}
N 1820 910 1820 940 {lab=sp}
C {lab_pin.sym} 1820 940 0 1 {name=l90 sig_type=std_logic lab=sp}
N 1780 880 1740 880 {lab=ncas}
C {lab_pin.sym} 1740 880 0 0 {name=l91 sig_type=std_logic lab=ncas}
N 1820 880 1920 880 {lab=vssa}
C {lab_pin.sym} 1920 880 0 1 {name=l92 sig_type=std_logic lab=vssa}
T {nmos cascode, long for output resistance} 1990 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 880 0 0 {name=M8
l=2u
w=96u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2720 850 2720 820 {lab=outp}
C {lab_pin.sym} 2720 820 0 1 {name=l93 sig_type=std_logic lab=outp}
N 2720 910 2720 940 {lab=sn}
C {lab_pin.sym} 2720 940 0 1 {name=l94 sig_type=std_logic lab=sn}
N 2680 880 2640 880 {lab=ncas}
C {lab_pin.sym} 2640 880 0 0 {name=l95 sig_type=std_logic lab=ncas}
N 2720 880 2820 880 {lab=vssa}
C {lab_pin.sym} 2820 880 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {nmos cascode, same as M7} 2890 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=M9
l=2u
w=96u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1130 20 1100 {lab=sp}
C {lab_pin.sym} 20 1100 0 1 {name=l97 sig_type=std_logic lab=sp}
N 20 1190 20 1220 {lab=vssa}
C {lab_pin.sym} 20 1220 0 1 {name=l98 sig_type=std_logic lab=vssa}
N -20 1160 -60 1160 {lab=iref}
C {lab_pin.sym} -60 1160 0 0 {name=l99 sig_type=std_logic lab=iref}
N 20 1160 120 1160 {lab=vssa}
C {lab_pin.sym} 120 1160 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {sink, 24 fingers: 30 uA. a pull-down as strong as
the pull-up (90 uA) leaves 53 dB, because this
kit's nmos keeps an early voltage near 2 V at any
length} 190 1120 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1160 0 0 {name=M10
l=2u
w=96u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 1130 920 1100 {lab=sn}
C {lab_pin.sym} 920 1100 0 1 {name=l101 sig_type=std_logic lab=sn}
N 920 1190 920 1220 {lab=vssa}
C {lab_pin.sym} 920 1220 0 1 {name=l102 sig_type=std_logic lab=vssa}
N 880 1160 840 1160 {lab=iref}
C {lab_pin.sym} 840 1160 0 0 {name=l103 sig_type=std_logic lab=iref}
N 920 1160 1020 1160 {lab=vssa}
C {lab_pin.sym} 1020 1160 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {sink, same as M9} 1090 1120 0 0 0.16 0.16 {}
T {switched-capacitor cmfb: p1 hangs Cs on the outputs, p2 recharges it to vcm - pbias} 0 1630 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1720 0 0 {name=CCP
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
N 0 1690 0 1660 {lab=vctl}
C {lab_pin.sym} 0 1660 0 1 {name=l105 sig_type=std_logic lab=vctl}
N 0 1750 0 1780 {lab=outp}
C {lab_pin.sym} 0 1780 0 1 {name=l106 sig_type=std_logic lab=outp}
T {Cc 0.3 pF, against about 0.8 pF of vctl gate} 40 1700 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 450 1720 0 0 {name=CCN
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
N 450 1690 450 1660 {lab=vctl}
C {lab_pin.sym} 450 1660 0 1 {name=l107 sig_type=std_logic lab=vctl}
N 450 1750 450 1780 {lab=outn}
C {lab_pin.sym} 450 1780 0 1 {name=l108 sig_type=std_logic lab=outn}
T {Cc, outn side} 490 1700 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 900 1720 0 0 {name=CSP
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
N 900 1690 900 1660 {lab=stp}
C {lab_pin.sym} 900 1660 0 1 {name=l109 sig_type=std_logic lab=stp}
N 900 1750 900 1780 {lab=sbp}
C {lab_pin.sym} 900 1780 0 1 {name=l110 sig_type=std_logic lab=sbp}
T {Cs 1.2 pF, four times Cc: the common mode settles
to a tenth within three cycles} 940 1700 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1350 1720 0 0 {name=CSN
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
N 1350 1690 1350 1660 {lab=stn}
C {lab_pin.sym} 1350 1660 0 1 {name=l111 sig_type=std_logic lab=stn}
N 1350 1750 1350 1780 {lab=sbn}
C {lab_pin.sym} 1350 1780 0 1 {name=l112 sig_type=std_logic lab=sbn}
T {Cs, outn side} 1390 1700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MS0N
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1970 20 1940 {lab=sbp}
C {lab_pin.sym} 20 1940 0 1 {name=l113 sig_type=std_logic lab=sbp}
N 20 2030 20 2060 {lab=outp}
C {lab_pin.sym} 20 2060 0 1 {name=l114 sig_type=std_logic lab=outp}
N -20 2000 -60 2000 {lab=p1}
C {lab_pin.sym} -60 2000 0 0 {name=l115 sig_type=std_logic lab=p1}
N 20 2000 120 2000 {lab=vssa}
C {lab_pin.sym} 120 2000 0 1 {name=l116 sig_type=std_logic lab=vssa}
T {p1: Cs bottom plate to outp, 1/0.5 um with its
pmos: L 0.5 um keeps it on at ss_cold mid-rail} 190 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2000 0 0 {name=MS0P
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 470 1970 470 1940 {lab=outp}
C {lab_pin.sym} 470 1940 0 1 {name=l117 sig_type=std_logic lab=outp}
N 470 2030 470 2060 {lab=sbp}
C {lab_pin.sym} 470 2060 0 1 {name=l118 sig_type=std_logic lab=sbp}
N 430 2000 390 2000 {lab=p1b}
C {lab_pin.sym} 390 2000 0 0 {name=l119 sig_type=std_logic lab=p1b}
N 470 2000 570 2000 {lab=vdda}
C {lab_pin.sym} 570 2000 0 1 {name=l120 sig_type=std_logic lab=vdda}
T {pmos half of the gate, twice the nmos width} 640 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2000 0 0 {name=MS1P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1370 1970 1370 1940 {lab=vctl}
C {lab_pin.sym} 1370 1940 0 1 {name=l121 sig_type=std_logic lab=vctl}
N 1370 2030 1370 2060 {lab=stp}
C {lab_pin.sym} 1370 2060 0 1 {name=l122 sig_type=std_logic lab=stp}
N 1330 2000 1290 2000 {lab=p1b}
C {lab_pin.sym} 1290 2000 0 0 {name=l123 sig_type=std_logic lab=p1b}
N 1370 2000 1470 2000 {lab=vdda}
C {lab_pin.sym} 1470 2000 0 1 {name=l124 sig_type=std_logic lab=vdda}
T {p1: Cs top plate to vctl: vctl and pbias sit
about 0.4 V below vdda, where a 0.5/0.5 um pmos
alone is on and injects little charge} 1540 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MS2N
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 1970 1820 1940 {lab=sbp}
C {lab_pin.sym} 1820 1940 0 1 {name=l125 sig_type=std_logic lab=sbp}
N 1820 2030 1820 2060 {lab=vcm}
C {lab_pin.sym} 1820 2060 0 1 {name=l126 sig_type=std_logic lab=vcm}
N 1780 2000 1740 2000 {lab=p2}
C {lab_pin.sym} 1740 2000 0 0 {name=l127 sig_type=std_logic lab=p2}
N 1820 2000 1920 2000 {lab=vssa}
C {lab_pin.sym} 1920 2000 0 1 {name=l128 sig_type=std_logic lab=vssa}
T {p2: Cs bottom plate to vcm} 1990 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 2000 0 0 {name=MS2P
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2270 1970 2270 1940 {lab=vcm}
C {lab_pin.sym} 2270 1940 0 1 {name=l129 sig_type=std_logic lab=vcm}
N 2270 2030 2270 2060 {lab=sbp}
C {lab_pin.sym} 2270 2060 0 1 {name=l130 sig_type=std_logic lab=sbp}
N 2230 2000 2190 2000 {lab=p2b}
C {lab_pin.sym} 2190 2000 0 0 {name=l131 sig_type=std_logic lab=p2b}
N 2270 2000 2370 2000 {lab=vdda}
C {lab_pin.sym} 2370 2000 0 1 {name=l132 sig_type=std_logic lab=vdda}
T {pmos half of the gate, twice the nmos width} 2440 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 2000 0 0 {name=MS3P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3170 1970 3170 1940 {lab=pbias}
C {lab_pin.sym} 3170 1940 0 1 {name=l133 sig_type=std_logic lab=pbias}
N 3170 2030 3170 2060 {lab=stp}
C {lab_pin.sym} 3170 2060 0 1 {name=l134 sig_type=std_logic lab=stp}
N 3130 2000 3090 2000 {lab=p2b}
C {lab_pin.sym} 3090 2000 0 0 {name=l135 sig_type=std_logic lab=p2b}
N 3170 2000 3270 2000 {lab=vdda}
C {lab_pin.sym} 3270 2000 0 1 {name=l136 sig_type=std_logic lab=vdda}
T {p2: Cs top plate to pbias} 3340 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MS4N
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 2250 20 2220 {lab=sbn}
C {lab_pin.sym} 20 2220 0 1 {name=l137 sig_type=std_logic lab=sbn}
N 20 2310 20 2340 {lab=outn}
C {lab_pin.sym} 20 2340 0 1 {name=l138 sig_type=std_logic lab=outn}
N -20 2280 -60 2280 {lab=p1}
C {lab_pin.sym} -60 2280 0 0 {name=l139 sig_type=std_logic lab=p1}
N 20 2280 120 2280 {lab=vssa}
C {lab_pin.sym} 120 2280 0 1 {name=l140 sig_type=std_logic lab=vssa}
T {p1: Cs bottom plate to outn} 190 2240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2280 0 0 {name=MS4P
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 470 2250 470 2220 {lab=outn}
C {lab_pin.sym} 470 2220 0 1 {name=l141 sig_type=std_logic lab=outn}
N 470 2310 470 2340 {lab=sbn}
C {lab_pin.sym} 470 2340 0 1 {name=l142 sig_type=std_logic lab=sbn}
N 430 2280 390 2280 {lab=p1b}
C {lab_pin.sym} 390 2280 0 0 {name=l143 sig_type=std_logic lab=p1b}
N 470 2280 570 2280 {lab=vdda}
C {lab_pin.sym} 570 2280 0 1 {name=l144 sig_type=std_logic lab=vdda}
T {pmos half of the gate, twice the nmos width} 640 2240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2280 0 0 {name=MS5P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1370 2250 1370 2220 {lab=vctl}
C {lab_pin.sym} 1370 2220 0 1 {name=l145 sig_type=std_logic lab=vctl}
N 1370 2310 1370 2340 {lab=stn}
C {lab_pin.sym} 1370 2340 0 1 {name=l146 sig_type=std_logic lab=stn}
N 1330 2280 1290 2280 {lab=p1b}
C {lab_pin.sym} 1290 2280 0 0 {name=l147 sig_type=std_logic lab=p1b}
N 1370 2280 1470 2280 {lab=vdda}
C {lab_pin.sym} 1470 2280 0 1 {name=l148 sig_type=std_logic lab=vdda}
T {p1: Cs top plate to vctl} 1540 2240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2280 0 0 {name=MS6N
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 2250 1820 2220 {lab=sbn}
C {lab_pin.sym} 1820 2220 0 1 {name=l149 sig_type=std_logic lab=sbn}
N 1820 2310 1820 2340 {lab=vcm}
C {lab_pin.sym} 1820 2340 0 1 {name=l150 sig_type=std_logic lab=vcm}
N 1780 2280 1740 2280 {lab=p2}
C {lab_pin.sym} 1740 2280 0 0 {name=l151 sig_type=std_logic lab=p2}
N 1820 2280 1920 2280 {lab=vssa}
C {lab_pin.sym} 1920 2280 0 1 {name=l152 sig_type=std_logic lab=vssa}
T {p2: Cs bottom plate to vcm} 1990 2240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 2280 0 0 {name=MS6P
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2270 2250 2270 2220 {lab=vcm}
C {lab_pin.sym} 2270 2220 0 1 {name=l153 sig_type=std_logic lab=vcm}
N 2270 2310 2270 2340 {lab=sbn}
C {lab_pin.sym} 2270 2340 0 1 {name=l154 sig_type=std_logic lab=sbn}
N 2230 2280 2190 2280 {lab=p2b}
C {lab_pin.sym} 2190 2280 0 0 {name=l155 sig_type=std_logic lab=p2b}
N 2270 2280 2370 2280 {lab=vdda}
C {lab_pin.sym} 2370 2280 0 1 {name=l156 sig_type=std_logic lab=vdda}
T {pmos half of the gate, twice the nmos width} 2440 2240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 2280 0 0 {name=MS7P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3170 2250 3170 2220 {lab=pbias}
C {lab_pin.sym} 3170 2220 0 1 {name=l157 sig_type=std_logic lab=pbias}
N 3170 2310 3170 2340 {lab=stn}
C {lab_pin.sym} 3170 2340 0 1 {name=l158 sig_type=std_logic lab=stn}
N 3130 2280 3090 2280 {lab=p2b}
C {lab_pin.sym} 3090 2280 0 0 {name=l159 sig_type=std_logic lab=p2b}
N 3170 2280 3270 2280 {lab=vdda}
C {lab_pin.sym} 3270 2280 0 1 {name=l160 sig_type=std_logic lab=vdda}
T {p2: Cs top plate to pbias} 3340 2240 0 0 0.16 0.16 {}
T {cds switches, on while az is high} 0 2750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2840 0 0 {name=MAZ1N
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 2810 20 2780 {lab=outp}
C {lab_pin.sym} 20 2780 0 1 {name=l161 sig_type=std_logic lab=outp}
N 20 2870 20 2900 {lab=inn}
C {lab_pin.sym} 20 2900 0 1 {name=l162 sig_type=std_logic lab=inn}
N -20 2840 -60 2840 {lab=az}
C {lab_pin.sym} -60 2840 0 0 {name=l163 sig_type=std_logic lab=az}
N 20 2840 120 2840 {lab=vssa}
C {lab_pin.sym} 120 2840 0 1 {name=l164 sig_type=std_logic lab=vssa}
T {outp to inn, 16/0.5 um with a 32/0.5 um pmos, two fingers each:
its resistance on C_CDS is a pole inside the phase-1 autozero loop} 190 2800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2840 0 0 {name=MAZ1P
l=0.5u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 470 2810 470 2780 {lab=inn}
C {lab_pin.sym} 470 2780 0 1 {name=l165 sig_type=std_logic lab=inn}
N 470 2870 470 2900 {lab=outp}
C {lab_pin.sym} 470 2900 0 1 {name=l166 sig_type=std_logic lab=outp}
N 430 2840 390 2840 {lab=azb}
C {lab_pin.sym} 390 2840 0 0 {name=l167 sig_type=std_logic lab=azb}
N 470 2840 570 2840 {lab=vdda}
C {lab_pin.sym} 570 2840 0 1 {name=l168 sig_type=std_logic lab=vdda}
T {pmos half, twice the nmos width} 640 2800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2840 0 0 {name=MAZ2N
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 2810 920 2780 {lab=outn}
C {lab_pin.sym} 920 2780 0 1 {name=l169 sig_type=std_logic lab=outn}
N 920 2870 920 2900 {lab=inp}
C {lab_pin.sym} 920 2900 0 1 {name=l170 sig_type=std_logic lab=inp}
N 880 2840 840 2840 {lab=az}
C {lab_pin.sym} 840 2840 0 0 {name=l171 sig_type=std_logic lab=az}
N 920 2840 1020 2840 {lab=vssa}
C {lab_pin.sym} 1020 2840 0 1 {name=l172 sig_type=std_logic lab=vssa}
T {outn to inp, same as MAZ1N} 1090 2800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2840 0 0 {name=MAZ2P
l=0.5u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1370 2810 1370 2780 {lab=inp}
C {lab_pin.sym} 1370 2780 0 1 {name=l173 sig_type=std_logic lab=inp}
N 1370 2870 1370 2900 {lab=outn}
C {lab_pin.sym} 1370 2900 0 1 {name=l174 sig_type=std_logic lab=outn}
N 1330 2840 1290 2840 {lab=azb}
C {lab_pin.sym} 1290 2840 0 0 {name=l175 sig_type=std_logic lab=azb}
N 1370 2840 1470 2840 {lab=vdda}
C {lab_pin.sym} 1470 2840 0 1 {name=l176 sig_type=std_logic lab=vdda}
T {pmos half} 1540 2800 0 0 0.16 0.16 {}
T {off twins of the cds switches: each input sees the same drain-source coupling
to both outputs, so output swing puts no charge on the floating inputs} 0 2960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3060 0 0 {name=MNZ1N
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 3030 20 3000 {lab=outn}
C {lab_pin.sym} 20 3000 0 1 {name=l177 sig_type=std_logic lab=outn}
N 20 3090 20 3120 {lab=inn}
C {lab_pin.sym} 20 3120 0 1 {name=l178 sig_type=std_logic lab=inn}
N -20 3060 -60 3060 {lab=vssa}
C {lab_pin.sym} -60 3060 0 0 {name=l179 sig_type=std_logic lab=vssa}
N 20 3060 120 3060 {lab=vssa}
C {lab_pin.sym} 120 3060 0 1 {name=l180 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 3060 0 0 {name=MNZ1P
l=0.5u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 470 3030 470 3000 {lab=inn}
C {lab_pin.sym} 470 3000 0 1 {name=l181 sig_type=std_logic lab=inn}
N 470 3090 470 3120 {lab=outn}
C {lab_pin.sym} 470 3120 0 1 {name=l182 sig_type=std_logic lab=outn}
N 430 3060 390 3060 {lab=vdda}
C {lab_pin.sym} 390 3060 0 0 {name=l183 sig_type=std_logic lab=vdda}
N 470 3060 570 3060 {lab=vdda}
C {lab_pin.sym} 570 3060 0 1 {name=l184 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3060 0 0 {name=MNZ2N
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 3030 920 3000 {lab=outp}
C {lab_pin.sym} 920 3000 0 1 {name=l185 sig_type=std_logic lab=outp}
N 920 3090 920 3120 {lab=inp}
C {lab_pin.sym} 920 3120 0 1 {name=l186 sig_type=std_logic lab=inp}
N 880 3060 840 3060 {lab=vssa}
C {lab_pin.sym} 840 3060 0 0 {name=l187 sig_type=std_logic lab=vssa}
N 920 3060 1020 3060 {lab=vssa}
C {lab_pin.sym} 1020 3060 0 1 {name=l188 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 3060 0 0 {name=MNZ2P
l=0.5u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1370 3030 1370 3000 {lab=inp}
C {lab_pin.sym} 1370 3000 0 1 {name=l189 sig_type=std_logic lab=inp}
N 1370 3090 1370 3120 {lab=outp}
C {lab_pin.sym} 1370 3120 0 1 {name=l190 sig_type=std_logic lab=outp}
N 1330 3060 1290 3060 {lab=vdda}
C {lab_pin.sym} 1290 3060 0 0 {name=l191 sig_type=std_logic lab=vdda}
N 1370 3060 1470 3060 {lab=vdda}
C {lab_pin.sym} 1470 3060 0 1 {name=l192 sig_type=std_logic lab=vdda}
