fe_small_step: front-end response to 2 fC into sum_p late in a settled phase 2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include common/codes.spice
.include ../spice/fine_dac.spice
.param vddd=1.2 sensor=6

* codes for 0.36 pC into C_F (0.3 V differential at 2.4 pF), fine code near the
* top of its range; the pad and the sense node's own 50 fF are counted
.param mim = {cap_carea/1.5e-15}
.param node = {sensor + 0.55}
.param charge = {0.36*mim/vdd}
.param coarse = {min(15, floor((0.5*node - charge - 0.55*mim)/(0.2*mim)))}
.param xfine = {1 - (0.5*node - charge - 0.2*coarse*mim)/mim}
.param fine = {max(0, min(255, floor((xfine - 0.15)/0.3*256 + 0.5)))}

* supplies ramp from zero in the transient, so it needs no operating point;
* the loop gain's operating point takes their dc values
vdda vdda 0 dc {vdd} pwl(0 0 0.5u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 0.5u {vddd})
iref vdda ibias 10u
vclk clk_in 0 pulse(0 {vddd} 0.5u 2n 2n 0.498u 1u)
xclkbuf clk clk_in vddd 0 sg13g2_buf_4
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdda 0 clkgen
xbias ibias iref_fe iref_int1 iref_int2 iref_buf vdda 0 bias
xvcm vdda 0 vcm_fe vcm_mod vcm_ref

* codes through logic buffers
xcodes coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vddd 0
+ code_source coarse={coarse} fine={fine} vlogic={vddd}
xfine fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vctrl iref_buf vdda 0 fine_dac

* sensor through its 2 kohm lead, 0.5 pF of pad
csensor plate 0 {sensor*1p}
rlead plate sense 2k
cpad sense 0 0.5p

* front end, with 1 uA for 2 ns into sum_p 230 ns into the sixth phase 2
xnet sense sum_p sum_n ota_inp ota_inn out_p out_n vctrl vcm_fe p1 p1b p1e p1eb p2 p2b vdda 0 cv_net
xbank coarse3 coarse2 coarse1 coarse0 sum_p vcm_fe p1b p2 vdda 0 cc_bank
xota ota_inp ota_inn drive_p drive_n vcm_fe iref_fe p1e p1eb p1 p1b p2 p2b vdda 0 ota
vinj_p out_p drive_p 0
vinj_n out_n drive_n 0
iinj 0 sum_p pulse(0 1u 6.25u 0.2n 0.2n 2n 1)

* integrator 1 as load, its feedback held and its integrating capacitor
* shorted, so that its OTA stays at its common mode
xint1 out_p out_n a1p a1n o1p o1n 0 vdda vdda vcm_mod p2 p2b p2e p2eb p1 p1b vdda 0 int_net
xota1 a1p a1n o1p o1n vcm_mod iref_int1 0 vdda p1 p1b p2 p2b vdda 0 ota

.option method=gear reltol=1e-4
.tran 0.05n 6.5u 0 0.1n uic
.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)
run
let vd = v(out_p) - v(out_n)
wrdata small_step.txt vd
alterparam sensor = 1.5
reset
run
let vd = v(out_p) - v(out_n)
wrdata small_step_1p5pf.txt vd
.endc
.end
