* an amplifier with feedback switches on its inputs, and a cell of another name
.subckt other inp out vss
X0 out inp vss vss sg13_lv_nmos w=1u l=1u
.ends other

.subckt ota inp inn outp outn vdda vssa
X1 d1p inp tail vssa sg13_lv_nmos w=10u l=0.4u ng=2
X2 tail inn d1n vssa sg13_lv_nmos
+ w=10u l=0.4u ng=2
X3 outp az inn vssa sg13_lv_nmos w=8u l=0.5u
X4 inp vssa outp vssa sg13_lv_nmos w=8u l=0.5u
X5 outp pcas fn vdda sg13_lv_pmos w=20u l=0.5u
X6 sn ncas outp vssa sg13_lv_nmos w=9u l=2u
X7 outn pcas fp vdda sg13_lv_pmos w=20u l=0.5u
X8 vctl outp cap_cmim l=14u w=14u
* wire loads
Cw0 inp outp 1e-16
Cw1 inn vssa 2e-15
.ends ota
