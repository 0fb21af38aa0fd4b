v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=iref_fe}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=iref_int1}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=iref_int2}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=iref_buf}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vssa}
T {input: stacked diodes, so the mirror copies them at their own drain voltage} 0 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MDC
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -630 20 -660 {lab=ibias}
C {lab_pin.sym} 20 -660 0 1 {name=l1 sig_type=std_logic lab=ibias}
N 20 -570 20 -540 {lab=nd}
C {lab_pin.sym} 20 -540 0 1 {name=l2 sig_type=std_logic lab=nd}
N -20 -600 -60 -600 {lab=ibias}
C {lab_pin.sym} -60 -600 0 0 {name=l3 sig_type=std_logic lab=ibias}
N 20 -600 120 -600 {lab=vssa}
C {lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {cascode diode, sets the mirror's drain at the
bottom diode's voltage} 190 -640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MD
l=4u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 -630 920 -660 {lab=nd}
C {lab_pin.sym} 920 -660 0 1 {name=l5 sig_type=std_logic lab=nd}
N 920 -570 920 -540 {lab=vssa}
C {lab_pin.sym} 920 -540 0 1 {name=l6 sig_type=std_logic lab=vssa}
N 880 -600 840 -600 {lab=nd}
C {lab_pin.sym} 840 -600 0 0 {name=l7 sig_type=std_logic lab=nd}
N 920 -600 1020 -600 {lab=vssa}
C {lab_pin.sym} 1020 -600 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {long diode for matching, 10 uA} 1090 -640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MMC
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -350 20 -380 {lab=pd}
C {lab_pin.sym} 20 -380 0 1 {name=l9 sig_type=std_logic lab=pd}
N 20 -290 20 -260 {lab=nm}
C {lab_pin.sym} 20 -260 0 1 {name=l10 sig_type=std_logic lab=nm}
N -20 -320 -60 -320 {lab=ibias}
C {lab_pin.sym} -60 -320 0 0 {name=l11 sig_type=std_logic lab=ibias}
N 20 -320 120 -320 {lab=vssa}
C {lab_pin.sym} 120 -320 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {cascode of the mirror} 190 -360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -320 0 0 {name=MM
l=4u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 -350 920 -380 {lab=nm}
C {lab_pin.sym} 920 -380 0 1 {name=l13 sig_type=std_logic lab=nm}
N 920 -290 920 -260 {lab=vssa}
C {lab_pin.sym} 920 -260 0 1 {name=l14 sig_type=std_logic lab=vssa}
N 880 -320 840 -320 {lab=nd}
C {lab_pin.sym} 840 -320 0 0 {name=l15 sig_type=std_logic lab=nd}
N 920 -320 1020 -320 {lab=vssa}
C {lab_pin.sym} 1020 -320 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {1:1 copy of MD} 1090 -360 0 0 0.16 0.16 {}
T {pmos outputs, 5 uA units of 10/2 um, repeated for matching} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MPD0
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -70 20 -100 {lab=vdda}
C {lab_pin.sym} 20 -100 0 1 {name=l17 sig_type=std_logic lab=vdda}
N 20 -10 20 20 {lab=pd}
C {lab_pin.sym} 20 20 0 1 {name=l18 sig_type=std_logic lab=pd}
N -20 -40 -60 -40 {lab=pd}
C {lab_pin.sym} -60 -40 0 0 {name=l19 sig_type=std_logic lab=pd}
N 20 -40 120 -40 {lab=vdda}
C {lab_pin.sym} 120 -40 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {diode, two units: 10 uA, L 2 um so the outputs
hold within 3 % up to an nmos diode at the far
end} 190 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=MPD1
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -70 920 -100 {lab=vdda}
C {lab_pin.sym} 920 -100 0 1 {name=l21 sig_type=std_logic lab=vdda}
N 920 -10 920 20 {lab=pd}
C {lab_pin.sym} 920 20 0 1 {name=l22 sig_type=std_logic lab=pd}
N 880 -40 840 -40 {lab=pd}
C {lab_pin.sym} 840 -40 0 0 {name=l23 sig_type=std_logic lab=pd}
N 920 -40 1020 -40 {lab=vdda}
C {lab_pin.sym} 1020 -40 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {second diode unit} 1090 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -40 0 0 {name=MFE0
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 -70 1820 -100 {lab=vdda}
C {lab_pin.sym} 1820 -100 0 1 {name=l25 sig_type=std_logic lab=vdda}
N 1820 -10 1820 20 {lab=iref_fe}
C {lab_pin.sym} 1820 20 0 1 {name=l26 sig_type=std_logic lab=iref_fe}
N 1780 -40 1740 -40 {lab=pd}
C {lab_pin.sym} 1740 -40 0 0 {name=l27 sig_type=std_logic lab=pd}
N 1820 -40 1920 -40 {lab=vdda}
C {lab_pin.sym} 1920 -40 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {four units: 20 uA for the front end} 1990 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -40 0 0 {name=MFE1
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2720 -70 2720 -100 {lab=vdda}
C {lab_pin.sym} 2720 -100 0 1 {name=l29 sig_type=std_logic lab=vdda}
N 2720 -10 2720 20 {lab=iref_fe}
C {lab_pin.sym} 2720 20 0 1 {name=l30 sig_type=std_logic lab=iref_fe}
N 2680 -40 2640 -40 {lab=pd}
C {lab_pin.sym} 2640 -40 0 0 {name=l31 sig_type=std_logic lab=pd}
N 2720 -40 2820 -40 {lab=vdda}
C {lab_pin.sym} 2820 -40 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {front end unit} 2890 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MFE2
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 210 20 180 {lab=vdda}
C {lab_pin.sym} 20 180 0 1 {name=l33 sig_type=std_logic lab=vdda}
N 20 270 20 300 {lab=iref_fe}
C {lab_pin.sym} 20 300 0 1 {name=l34 sig_type=std_logic lab=iref_fe}
N -20 240 -60 240 {lab=pd}
C {lab_pin.sym} -60 240 0 0 {name=l35 sig_type=std_logic lab=pd}
N 20 240 120 240 {lab=vdda}
C {lab_pin.sym} 120 240 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {front end unit} 190 200 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 240 0 0 {name=MFE3
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 210 920 180 {lab=vdda}
C {lab_pin.sym} 920 180 0 1 {name=l37 sig_type=std_logic lab=vdda}
N 920 270 920 300 {lab=iref_fe}
C {lab_pin.sym} 920 300 0 1 {name=l38 sig_type=std_logic lab=iref_fe}
N 880 240 840 240 {lab=pd}
C {lab_pin.sym} 840 240 0 0 {name=l39 sig_type=std_logic lab=pd}
N 920 240 1020 240 {lab=vdda}
C {lab_pin.sym} 1020 240 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {front end unit} 1090 200 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=MI10
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 210 1820 180 {lab=vdda}
C {lab_pin.sym} 1820 180 0 1 {name=l41 sig_type=std_logic lab=vdda}
N 1820 270 1820 300 {lab=iref_int1}
C {lab_pin.sym} 1820 300 0 1 {name=l42 sig_type=std_logic lab=iref_int1}
N 1780 240 1740 240 {lab=pd}
C {lab_pin.sym} 1740 240 0 0 {name=l43 sig_type=std_logic lab=pd}
N 1820 240 1920 240 {lab=vdda}
C {lab_pin.sym} 1920 240 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {one unit: 5 uA for integrator 1} 1990 200 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 240 0 0 {name=MI20
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2720 210 2720 180 {lab=vdda}
C {lab_pin.sym} 2720 180 0 1 {name=l45 sig_type=std_logic lab=vdda}
N 2720 270 2720 300 {lab=iref_int2}
C {lab_pin.sym} 2720 300 0 1 {name=l46 sig_type=std_logic lab=iref_int2}
N 2680 240 2640 240 {lab=pd}
C {lab_pin.sym} 2640 240 0 0 {name=l47 sig_type=std_logic lab=pd}
N 2720 240 2820 240 {lab=vdda}
C {lab_pin.sym} 2820 240 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {one unit: 5 uA for integrator 2} 2890 200 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MBUF0
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 490 20 460 {lab=vdda}
C {lab_pin.sym} 20 460 0 1 {name=l49 sig_type=std_logic lab=vdda}
N 20 550 20 580 {lab=iref_buf}
C {lab_pin.sym} 20 580 0 1 {name=l50 sig_type=std_logic lab=iref_buf}
N -20 520 -60 520 {lab=pd}
C {lab_pin.sym} -60 520 0 0 {name=l51 sig_type=std_logic lab=pd}
N 20 520 120 520 {lab=vdda}
C {lab_pin.sym} 120 520 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {one unit: 5 uA for the buffer} 190 480 0 0 0.16 0.16 {}
T {wire loads} 0 710 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
N 0 770 0 740 {lab=iref_fe}
C {lab_pin.sym} 0 740 0 1 {name=l53 sig_type=std_logic lab=iref_fe}
N 0 830 0 860 {lab=vssa}
C {lab_pin.sym} 0 860 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 250 800 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
N 250 770 250 740 {lab=iref_int1}
C {lab_pin.sym} 250 740 0 1 {name=l55 sig_type=std_logic lab=iref_int1}
N 250 830 250 860 {lab=vssa}
C {lab_pin.sym} 250 860 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 500 800 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
N 500 770 500 740 {lab=iref_int2}
C {lab_pin.sym} 500 740 0 1 {name=l57 sig_type=std_logic lab=iref_int2}
N 500 830 500 860 {lab=vssa}
C {lab_pin.sym} 500 860 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 750 800 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
N 750 770 750 740 {lab=iref_buf}
C {lab_pin.sym} 750 740 0 1 {name=l59 sig_type=std_logic lab=iref_buf}
N 750 830 750 860 {lab=vssa}
C {lab_pin.sym} 750 860 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
N 1000 770 1000 740 {lab=pd}
C {lab_pin.sym} 1000 740 0 1 {name=l61 sig_type=std_logic lab=pd}
N 1000 830 1000 860 {lab=vssa}
C {lab_pin.sym} 1000 860 0 1 {name=l62 sig_type=std_logic lab=vssa}
