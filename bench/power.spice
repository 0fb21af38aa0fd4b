power: analog supply power of the whole readout with the codes held
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include common/codes.spice
.include ../spice/readout.spice
.param vddd=1.2

* lock codes of a 3.0 pF sensor at typical: coarse 5, fine 85
.param coarse=5 fine=85

* supplies ramp from zero, so no operating point is needed
vdda vdda 0 pwl(0 0 0.5u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vddd})
iref vdda ibias 10u
vclk clk_in 0 pulse(0 {vddd} 0.5u 2n 2n 0.498u 1u)
xclkbuf clk clk_in vddd 0 sg13g2_buf_4

xcodes coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vddd 0
+ code_source coarse={coarse} fine={fine} vlogic={vddd}
vrst rst_in 0 0
xbrst int_rst rst_in vddd 0 sg13g2_buf_1

* 3.0 pF sensor through its 2 kohm lead, 0.5 pF of pad
csensor plate 0 3p
rlead plate sense 2k
cpad sense 0 0.5p

xdut vdda 0 clk ibias sense coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 int_rst bit readout
cbit bit 0 5f

.option method=gear reltol=1e-4 klu acct
.tran 5n 10u 0 5n uic
* four whole cycles after the references and common-mode loops have settled
.meas tran supply_current avg i(vdda) from=6u to=10u
.meas tran analog_mw param='-supply_current*vdd*1e3'
.end
