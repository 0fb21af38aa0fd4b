v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vssa}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vcm_fe}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vcm_mod}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=2e-6 l=38e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=vcm_fe}
T {5 kohm each: 2.5 kohm source, so the signal charge of the sensor moves vcm_fe by about 1 mV} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=R2 w=2e-6 l=38e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l3 lab=vcm_fe}
C {lab_pin.sym} 0 -120 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=Cf0 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l5 lab=vcm_fe}
C {lab_pin.sym} 300 -170 0 0 {name=l6 lab=vssa}
T {40 pF in all} 360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -200 0 0 {name=Cf1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l7 lab=vcm_fe}
C {lab_pin.sym} 420 -170 0 0 {name=l8 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 540 -200 0 0 {name=Cf2 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l9 lab=vcm_fe}
C {lab_pin.sym} 540 -170 0 0 {name=l10 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 660 -200 0 0 {name=Cf3 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l11 lab=vcm_fe}
C {lab_pin.sym} 660 -170 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 780 -200 0 0 {name=Cf4 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -230 0 0 {name=l13 lab=vcm_fe}
C {lab_pin.sym} 780 -170 0 0 {name=l14 lab=vssa}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R3 w=1e-6 l=154.5e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 0 180 0 0 {name=l16 lab=vcm_mod}
T {40 kohm each: the modulator draws only switching charge} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4 w=1e-6 l=154.5e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=vcm_mod}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=Cm0 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l19 lab=vcm_mod}
C {lab_pin.sym} 300 230 0 0 {name=l20 lab=vssa}
T {40 pF in all} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=Cm1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=vcm_mod}
C {lab_pin.sym} 420 230 0 0 {name=l22 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 540 200 0 0 {name=Cm2 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=vcm_mod}
C {lab_pin.sym} 540 230 0 0 {name=l24 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 660 200 0 0 {name=Cm3 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l25 lab=vcm_mod}
C {lab_pin.sym} 660 230 0 0 {name=l26 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 780 200 0 0 {name=Cm4 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l27 lab=vcm_mod}
C {lab_pin.sym} 780 230 0 0 {name=l28 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1000 -200 0 0 {name=Cwf model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l29 lab=vcm_fe}
C {lab_pin.sym} 1000 -170 0 0 {name=l30 lab=vssa}
T {vcm_fe runs to the summing-node, bank and C_F switches} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=Cwm model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l31 lab=vcm_mod}
C {lab_pin.sym} 1000 230 0 0 {name=l32 lab=vssa}
