fe_settle: front-end settling after a 0.3 V step and its loop phase margin
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include common/codes.spice
.include ../spice/fine_dac.spice
.param vddd=1.2

* codes for a 0.3 V differential step at this corner's VDD and MIM scale
* (6 pF sensor with its pad, C_F = 1.2 pF, fine code near the top of its range);
* the summing nodes share their common-mode shift, so the step shrinks by
* the ratio of the two nodes' capacitances (pad, sensor, bank and C_A against
* the 10 pF matching capacitance)
.param mim = {cap_carea/1.5e-15}
.param node_p = {6.8 + 8.2*mim}
.param node_n = {0.2 + 11.2*mim}
.param want = {0.36*mim/vdd*(1 + node_p/node_n)/2}
.param coarse = {min(15, floor((3.25 - want - 0.55*mim)/(0.2*mim)))}
.param xfine = {1 - (3.25 - want - 0.2*coarse*mim)/mim}
.param fine = {max(0, min(255, floor((xfine - 0.15)/0.3*256 + 0.5)))}

* supplies, reference current and clock
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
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

* sensor: 6 pF through its 2 kohm lead, 0.5 pF of pad
csensor plate 0 6p
rlead plate sense 2k
cpad sense 0 0.5p

* front end, opened at the OTA outputs for double injection
xnet sense sum_p sum_n ota_inp ota_inn out_p out_n vctrl vcm_fe p1 p1b p1e p1eb p2 p2b vdda 0 cv_net
xbank coarse3 coarse2 coarse1 coarse0 sum_p vcm_fe p1b p2 vdda 0 cc_bank
xota ota_inp ota_inn drive_p drive_n vcm_fe iref_fe p1e p1eb p1 p1b p2 p2b vdda 0 ota
vinj_p out_p drive_p dc 0 ac 0
vinj_n out_n drive_n dc 0 ac 0
iinj_p 0 out_p dc 0 ac 0
iinj_n 0 out_n dc 0 ac 0

* integrator 1 as load, its feedback held
xint1 out_p out_n a1p a1n o1p o1n 0 vdda 0 vcm_mod p2 p2b p2e p2eb p1 p1b vdda 0 int_net
xota1 a1p a1n o1p o1n vcm_mod iref_int1 0 vdda p1 p1b p2 p2b vdda 0 ota

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(drive_p) v(drive_n) v(ota_inp) v(ota_inn) i(vinj_p) i(vinj_n) v(p2) v(p2e) v(vcm_fe)

* phase 2 holds at time zero, so the operating point is that of phase 2; the
* switched-capacitor nodes have no DC path there, so the loop gain is taken
* only when that point leaves the outputs balanced at their common mode
op
let op_imbalance = abs(v(out_p) - v(out_n))
let op_cm_error = abs((v(out_p) + v(out_n))/2 - v(vcm_fe))
print op_imbalance op_cm_error
let balanced = (op_imbalance lt 0.05) * (op_cm_error lt 0.05)
if balanced
  alter @vinj_p[acmag] = 0.5
  alter @vinj_n[acmag] = 0.5
  alter @vinj_n[acphase] = 180
  ac dec 20 1k 1g
  let vo = v(drive_p) - v(drive_n)
  let vf = v(out_p) - v(out_n)
  let va = v(ota_inp) - v(ota_inn)
  let vo_re = real(vo)
  let vo_im = imag(vo)
  let vf_re = real(vf)
  let vf_im = imag(vf)
  let va_re = real(va)
  let va_im = imag(va)
  wrdata loop_voltage.txt vo_re vo_im vf_re vf_im va_re va_im

  alter @vinj_p[acmag] = 0
  alter @vinj_n[acmag] = 0
  alter @iinj_p[acmag] = 0.5
  alter @iinj_n[acmag] = 0.5
  alter @iinj_n[acphase] = 180
  ac dec 20 1k 1g
  let is = i(vinj_p) - i(vinj_n)
  let if = 1 - is
  let is_re = real(is)
  let is_im = imag(is)
  let if_re = real(if)
  let if_im = imag(if)
  wrdata loop_current.txt is_re is_im if_re if_im
else
  echo the phase-2 operating point is unbalanced, so no loop gain is taken
end

alter @iinj_p[acmag] = 0
alter @iinj_n[acmag] = 0
tran 0.2n 4.6u 0 0.2n
let vd = v(out_p) - v(out_n)
let phase2 = v(p2)
let early2 = v(p2e)
wrdata fe_step.txt vd phase2 early2
.endc
.end
