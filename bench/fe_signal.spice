fe_signal: front-end response to a static +-1 pF change about 3.0 pF, its static charge cancelled
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include common/codes.spice
.include ../spice/frontend.spice
.include ../spice/fine_dac.spice
.param vddd=1.2 change=0

* codes that cancel the static 3.0 pF at this corner's MIM scale, counting the
* pad and the sense node's own 50 fF
.param mim = {cap_carea/1.5e-15}
.param node = 3.55
.param coarse = {floor((0.5*node - 0.55*mim)/(0.2*mim))}
.param xfine = {1 - (0.5*node - 0.2*coarse*mim)/mim}
.param fine = {max(0, min(255, floor((xfine - 0.15)/0.3*256 + 0.5)))}

* supplies ramp from zero, so no operating point is needed
vdda vdda 0 pwl(0 0 0.5u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vddd})
iref vdda ibias 10u
vclk clk_in 0 pulse(0 {vddd} 0.5u 2n 2n 0.498u 1u)
xclkbuf clk clk_in vddd 0 sg13g2_buf_4
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdda 0 clkgen
xbias ibias iref_fe iref_int1 iref_int2 iref_buf vdda 0 bias
xvcm vdda 0 vcm_fe vcm_mod vcm_ref
xcodes coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vddd 0
+ code_source coarse={coarse} fine={fine} vlogic={vddd}
xfine fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vctrl iref_buf vdda 0 fine_dac

csensor plate 0 {3p + change}
rlead plate sense 2k
cpad sense 0 0.5p

xfe sense fe_p fe_n vctrl coarse3 coarse2 coarse1 coarse0 vcm_fe iref_fe
+ p1 p1b p1e p1eb p2 p2b vdda 0 frontend
xint1 fe_p fe_n a1p a1n o1p o1n 0 vdda 0 vcm_mod p2 p2b p2e p2eb p1 p1b vdda 0 int_net
xota1 a1p a1n o1p o1n vcm_mod iref_int1 0 vdda p1 p1b p2 p2b vdda 0 ota

.option method=gear reltol=1e-4 klu
.control
save v(fe_p) v(fe_n) v(vcm_fe)
alterparam change = -1p
reset
tran 1n 5.6u 0 5n uic
let d = v(fe_p) - v(fe_n)
let common = (v(fe_p) + v(fe_n))/2 - v(vcm_fe)
meas tran out_minus find d at=5.48u
meas tran cm_minus find common at=5.48u
meas tran vcm_minus avg v(vcm_fe) from=4.5u to=5.5u

alterparam change = 0
reset
tran 1n 5.6u 0 5n uic
let d = v(fe_p) - v(fe_n)
let common = (v(fe_p) + v(fe_n))/2 - v(vcm_fe)
meas tran out_zero find d at=5.48u
meas tran cm_zero find common at=5.48u
meas tran vcm_zero avg v(vcm_fe) from=4.5u to=5.5u

alterparam change = 1p
reset
tran 1n 5.6u 0 5n uic
let d = v(fe_p) - v(fe_n)
let common = (v(fe_p) + v(fe_n))/2 - v(vcm_fe)
meas tran out_plus find d at=5.48u
meas tran cm_plus find common at=5.48u
meas tran vcm_plus avg v(vcm_fe) from=4.5u to=5.5u

.endc
.end
