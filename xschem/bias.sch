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
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -570 0 1 {name=l2 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {cascode diode, sets the mirror's drain at the bottom diode's voltage} 70 -625 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=MD
l=4u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -630 0 1 {name=l5 sig_type=std_logic lab=nd}
C {lab_pin.sym} 720 -570 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 -600 0 0 {name=l7 sig_type=std_logic lab=nd}
C {lab_pin.sym} 720 -600 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {long diode for matching, 10 uA} 770 -625 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MMC
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -410 0 1 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -350 0 1 {name=l10 sig_type=std_logic lab=nm}
C {lab_pin.sym} -20 -380 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -380 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {cascode of the mirror} 70 -405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -380 0 0 {name=MM
l=4u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -410 0 1 {name=l13 sig_type=std_logic lab=nm}
C {lab_pin.sym} 720 -350 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 -380 0 0 {name=l15 sig_type=std_logic lab=nd}
C {lab_pin.sym} 720 -380 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {1:1 copy of MD} 770 -405 0 0 0.16 0.16 {}
T {pmos outputs, 5 uA units of 10/2 um, repeated for matching} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPD0
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -130 0 1 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 -160 0 0 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -160 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {diode, two units: 10 uA} 70 -185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=MPD1
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -190 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 -130 0 1 {name=l22 sig_type=std_logic lab=pd}
C {lab_pin.sym} 680 -160 0 0 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 -160 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -160 0 0 {name=MFE0
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -190 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 -130 0 1 {name=l26 sig_type=std_logic lab=iref_fe}
C {lab_pin.sym} 1380 -160 0 0 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 -160 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {four units: 20 uA for the front end} 1470 -185 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -160 0 0 {name=MFE1
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -190 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 -130 0 1 {name=l30 sig_type=std_logic lab=iref_fe}
C {lab_pin.sym} 2080 -160 0 0 {name=l31 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 -160 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MFE2
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 90 0 1 {name=l34 sig_type=std_logic lab=iref_fe}
C {lab_pin.sym} -20 60 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 60 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=MFE3
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 30 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 90 0 1 {name=l38 sig_type=std_logic lab=iref_fe}
C {lab_pin.sym} 680 60 0 0 {name=l39 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 60 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=MI10
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 30 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 90 0 1 {name=l42 sig_type=std_logic lab=iref_int1}
C {lab_pin.sym} 1380 60 0 0 {name=l43 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 60 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {one unit: 5 uA} 1470 35 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=MI20
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 30 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 90 0 1 {name=l46 sig_type=std_logic lab=iref_int2}
C {lab_pin.sym} 2080 60 0 0 {name=l47 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 60 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MBUF0
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 250 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 310 0 1 {name=l50 sig_type=std_logic lab=iref_buf}
C {lab_pin.sym} -20 280 0 0 {name=l51 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 280 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {one unit: 5 uA for the buffer} 70 255 0 0 0.16 0.16 {}
T {wire loads} 0 410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l53 sig_type=std_logic lab=iref_fe}
C {lab_pin.sym} 0 530 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 150 500 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 470 0 1 {name=l55 sig_type=std_logic lab=iref_int1}
C {lab_pin.sym} 150 530 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l57 sig_type=std_logic lab=iref_int2}
C {lab_pin.sym} 300 530 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 500 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 470 0 1 {name=l59 sig_type=std_logic lab=iref_buf}
C {lab_pin.sym} 450 530 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l61 sig_type=std_logic lab=pd}
C {lab_pin.sym} 600 530 0 1 {name=l62 sig_type=std_logic lab=vssa}
