fe_signal: front-end response to a static +-1 pF change about 3.0 pF, its static charge cancelled
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include common/codes.spice
.include common/environment.spice
.include common/lock_codes.spice
.include ../spice/frontend.spice
.include ../spice/fine_dac.spice
.param vddd=1.2

xsupplies vdda vddd clk ibias bench_supplies
xsurround clk ibias vctrl vcm_fe vcm_mod iref_fe iref_int1 iref_int2
+ coarse3 coarse2 coarse1 coarse0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vddd
+ fe_surroundings coarse={coarse} fine={fine}
xsensor sense sensor cs=2p

xfe sense fe_p fe_n vctrl coarse3 coarse2 coarse1 coarse0 vcm_fe iref_fe
+ p1 p1b p1e p1eb p2 p2b vdda 0 frontend
xint1 fe_p fe_n a1p a1n o1p o1n 0 vdda 0 vcm_mod p2 p2b p2e p2eb p1 p1b vdda 0 int_net
xota1 a1p a1n o1p o1n vcm_mod iref_int1 0 vdda p1 p1b p2 p2b vdda 0 ota

* 2, 3 and 4 pF in turn, each read 20 ns before the end of phase 2. The
* outputs leave the supply ramp slowly (under a quarter of the error is left
* after each cycle), so the first point waits eight cycles, and three cycles
* after a change suffice. The sensor is changed 100 ns into phase 1, while
* the sense node is held at vssa.
.option method=gear reltol=1e-4 klu acct
.control
save v(fe_p) v(fe_n) v(vcm_fe)
stop when time > 8.6u
tran 1n 14.6u 0 5n uic
alter @c.xsensor.csensor[capacitance] = 3p
delete all
stop when time > 11.6u
resume
alter @c.xsensor.csensor[capacitance] = 4p
delete all
resume
let d = v(fe_p) - v(fe_n)
let common = (v(fe_p) + v(fe_n))/2 - v(vcm_fe)
meas tran out_minus find d at=8.48u
meas tran cm_minus find common at=8.48u
meas tran vcm_minus avg v(vcm_fe) from=7.5u to=8.5u
meas tran out_zero find d at=11.48u
meas tran cm_zero find common at=11.48u
meas tran vcm_zero avg v(vcm_fe) from=10.5u to=11.5u
meas tran out_plus find d at=14.48u
meas tran cm_plus find common at=14.48u
meas tran vcm_plus avg v(vcm_fe) from=13.5u to=14.5u
rusage all
.endc
.end
