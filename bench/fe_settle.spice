fe_settle: front-end settling after a 0.3 V step, and its phase-2 loop gain at 6 pF and 1.5 pF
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

* front end, opened at the OTA outputs for double injection
xnet sense sum_p sum_n ota_inp ota_inn out_p out_n vctrl vcm_fe p1 p1b p1e p1eb p2 p2b vdda 0 cv_net
xbank coarse3 coarse2 coarse1 coarse0 sum_p vcm_fe p1b p2 vdda 0 cc_bank
xota ota_inp ota_inn drive_p drive_n vcm_fe iref_fe p1e p1eb p1 p1b p2 p2b vdda 0 ota
vinj_p out_p drive_p dc 0 ac 0
vinj_n out_n drive_n dc 0 ac 0
iinj_p 0 out_p dc 0 ac 0
iinj_n 0 out_n dc 0 ac 0

* integrator 1 as load, its feedback held and its integrating capacitor
* shorted, so that its OTA stays at its common mode
xint1 out_p out_n a1p a1n o1p o1n 0 vdda vdda vcm_mod p2 p2b p2e p2eb p1 p1b vdda 0 int_net
xota1 a1p a1n o1p o1n vcm_mod iref_int1 0 vdda p1 p1b p2 p2b vdda 0 ota

* dc fixtures for the phase-2 loop gain: 1 GH carries under 10 fA through the
* transient and opens the loop above 1 kHz, while at dc it ties each floating or
* high-gain node to the value that the settled transient left on it
l1 out_p f1 1e9
l2 out_n f2 1e9
l3 xota.vctl f3 1e9
l4 ota_inp f4 1e9
l5 ota_inn f5 1e9
l6 sum_p f6 1e9
l7 sum_n f7 1e9
l8 o1p f8 1e9
l9 o1n f9 1e9
l10 xota1.vctl f10 1e9
l11 a1p f11 1e9
l12 a1n f12 1e9
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0
vf8 f8 0 0
vf9 f9 0 0
vf10 f10 0 0
vf11 f11 0 0
vf12 f12 0 0

.option method=gear reltol=1e-4 acct

* the loop gain's operating point is taken in phase 2 (clk low); at ss_cold the
* clock generator's inverter chains defeat gmin and source stepping unless the
* phases start from their phase-2 levels
.nodeset v(p1)=0 v(p1b)={vdd} v(p1e)=0 v(p1eb)={vdd} v(p2)={vdd} v(p2b)=0 v(p2e)={vdd} v(p2eb)=0 v(clk)=0
.tran 0.2n 8.6u 0 0.5n uic
.csparam first_fine = {fine}
.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(p2) v(p2e) v(p1e) v(vcm_fe) v(vddd) v(xota.vctl) v(ota_inp) v(ota_inn)
+ v(sum_p) v(sum_n) v(o1p) v(o1n) v(xota1.vctl) v(a1p) v(a1n)

* five cycles on the estimated codes, then the fine code is moved by the step's
* own error: a static offset of a few millivolts (the output common mode between
* phases, the charge left on sum_n) varies with the corner
stop when time > 5.7u
run
let vd = v(out_p) - v(out_n)
meas tran start_last when v(p1e)=0.6 fall=last
meas tran end_last when v(p2e)=0.6 fall=last
meas tran step_first find vd at=end_last-2n
meas tran zero_first find vd at=start_last
let fine_lsb = v(vddd)[length(v(vddd))-1]*0.3/256*2/2.4
let code = first_fine + floor((0.3 - step_first + zero_first)/fine_lsb + 0.5)
let code = code*(code gt 0)
let code = code - (code - 255)*(code gt 255)
echo "fine_corrected = $&code"
let logic = v(vddd)[length(v(vddd))-1]
let rest = code
let bit = floor(rest/128)
let rest = rest - 128*bit
let level = bit*logic
alter @v.xcodes.vf7[dc] = $&level
let bit = floor(rest/64)
let rest = rest - 64*bit
let level = bit*logic
alter @v.xcodes.vf6[dc] = $&level
let bit = floor(rest/32)
let rest = rest - 32*bit
let level = bit*logic
alter @v.xcodes.vf5[dc] = $&level
let bit = floor(rest/16)
let rest = rest - 16*bit
let level = bit*logic
alter @v.xcodes.vf4[dc] = $&level
let bit = floor(rest/8)
let rest = rest - 8*bit
let level = bit*logic
alter @v.xcodes.vf3[dc] = $&level
let bit = floor(rest/4)
let rest = rest - 4*bit
let level = bit*logic
alter @v.xcodes.vf2[dc] = $&level
let bit = floor(rest/2)
let rest = rest - 2*bit
let level = bit*logic
alter @v.xcodes.vf1[dc] = $&level
let level = rest*logic
alter @v.xcodes.vf0[dc] = $&level
delete all
stop when time > 8.45u
resume

* late in the last phase 2: the fixtures' values
let last = length(v(p2)) - 1
let held = vector(12)
set held_plot = $curplot
let held[0] = v(out_p)[last]
let held[1] = v(out_n)[last]
let held[2] = v(xota.vctl)[last]
let held[3] = v(ota_inp)[last]
let held[4] = v(ota_inn)[last]
let held[5] = v(sum_p)[last]
let held[6] = v(sum_n)[last]
let held[7] = v(o1p)[last]
let held[8] = v(o1n)[last]
let held[9] = v(xota1.vctl)[last]
let held[10] = v(a1p)[last]
let held[11] = v(a1n)[last]
delete all
resume
let vd = v(out_p) - v(out_n)
let cm = (v(out_p) + v(out_n))/2 - v(vcm_fe)
let phase2 = v(p2)
let early2 = v(p2e)
let early1 = v(p1e)
wrdata fe_step.txt vd cm phase2 early2 early1

* loop gain at 6 pF
let tie = held[0]
alter @vf1[dc] = $&tie
let tie = held[1]
alter @vf2[dc] = $&tie
let tie = held[2]
alter @vf3[dc] = $&tie
let tie = held[3]
alter @vf4[dc] = $&tie
let tie = held[4]
alter @vf5[dc] = $&tie
let tie = held[5]
alter @vf6[dc] = $&tie
let tie = held[6]
alter @vf7[dc] = $&tie
let tie = held[7]
alter @vf8[dc] = $&tie
let tie = held[8]
alter @vf9[dc] = $&tie
let tie = held[9]
alter @vf10[dc] = $&tie
let tie = held[10]
alter @vf11[dc] = $&tie
let tie = held[11]
alter @vf12[dc] = $&tie
op
let tied = vector(12)
let tied[0] = v(out_p)
let tied[1] = v(out_n)
let tied[2] = v(xota.vctl)
let tied[3] = v(ota_inp)
let tied[4] = v(ota_inn)
let tied[5] = v(sum_p)
let tied[6] = v(sum_n)
let tied[7] = v(o1p)
let tied[8] = v(o1n)
let tied[9] = v(xota1.vctl)
let tied[10] = v(a1p)
let tied[11] = v(a1n)
let held = {$held_plot}.held
let node = vector(12)
setscale node
wrdata ties_6pf.txt held tied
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
wrdata loop6_voltage.txt vo_re vo_im vf_re vf_im va_re va_im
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
wrdata loop6_current.txt is_re is_im if_re if_im
alter @iinj_p[acmag] = 0
alter @iinj_n[acmag] = 0

* loop gain at 1.5 pF, where the feedback factor is highest: a settled
* transient on its own codes, then the same fixtures
alterparam sensor = 1.5
reset
delete all
stop when time > 5.45u
tran 0.2n 5.6u 0 0.5n uic
let last = length(v(p2)) - 1
let held = vector(12)
set held_plot = $curplot
let held[0] = v(out_p)[last]
let held[1] = v(out_n)[last]
let held[2] = v(xota.vctl)[last]
let held[3] = v(ota_inp)[last]
let held[4] = v(ota_inn)[last]
let held[5] = v(sum_p)[last]
let held[6] = v(sum_n)[last]
let held[7] = v(o1p)[last]
let held[8] = v(o1n)[last]
let held[9] = v(xota1.vctl)[last]
let held[10] = v(a1p)[last]
let held[11] = v(a1n)[last]
delete all
resume
let tie = held[0]
alter @vf1[dc] = $&tie
let tie = held[1]
alter @vf2[dc] = $&tie
let tie = held[2]
alter @vf3[dc] = $&tie
let tie = held[3]
alter @vf4[dc] = $&tie
let tie = held[4]
alter @vf5[dc] = $&tie
let tie = held[5]
alter @vf6[dc] = $&tie
let tie = held[6]
alter @vf7[dc] = $&tie
let tie = held[7]
alter @vf8[dc] = $&tie
let tie = held[8]
alter @vf9[dc] = $&tie
let tie = held[9]
alter @vf10[dc] = $&tie
let tie = held[10]
alter @vf11[dc] = $&tie
let tie = held[11]
alter @vf12[dc] = $&tie
op
let tied = vector(12)
let tied[0] = v(out_p)
let tied[1] = v(out_n)
let tied[2] = v(xota.vctl)
let tied[3] = v(ota_inp)
let tied[4] = v(ota_inn)
let tied[5] = v(sum_p)
let tied[6] = v(sum_n)
let tied[7] = v(o1p)
let tied[8] = v(o1n)
let tied[9] = v(xota1.vctl)
let tied[10] = v(a1p)
let tied[11] = v(a1n)
let held = {$held_plot}.held
let node = vector(12)
setscale node
wrdata ties_1p5pf.txt held tied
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
wrdata loop1p5_voltage.txt vo_re vo_im vf_re vf_im va_re va_im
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
wrdata loop1p5_current.txt is_re is_im if_re if_im

.endc
.end
