fe_settle: front-end settling after 0.3 V steps of either sign, and its phase-2 loop gain at 6 pF and 1.5 pF
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include common/codes.spice
.include common/environment.spice
.include ../spice/fine_dac.spice
.param vddd=1.2 sensor_pf=6

* codes for 0.36 pC into C_F (0.3 V differential at 2.4 pF) of either sign; the
* pad and the sense node's own 50 fF are counted. A fine code spans 0.3 of C_A's
* charge range and a coarse code 0.2, so a step is reached by the coarse code
* below which the fine code lies in its upper part and, where the fine code
* stays in range, also by the coarse code under it with the fine code 171 lower.
.param mim = {cap_carea/1.5e-15}
.param charge = {0.36*mim/vdd}
.func coarse_at(cs, q) {min(15, floor((0.5*(cs + 0.55) - q - 0.55*mim)/(0.2*mim)))}
.func fine_raw(cs, q, c) {floor((1 - (0.5*(cs + 0.55) - q - 0.2*c*mim)/mim - 0.15)/0.3*256 + 0.5)}
.func coarse_of(cs) {coarse_at(cs, charge)}
.func fine_of(cs) {max(0, min(255, fine_raw(cs, charge, coarse_of(cs))))}
.param coarse = {coarse_of(sensor_pf)}
.param fine = {fine_of(sensor_pf)}

xsupplies vdda vddd clk ibias bench_supplies
xsurround clk ibias vctrl vcm_fe vcm_mod iref_fe iref_int1 iref_int2
+ coarse3 coarse2 coarse1 coarse0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vddd
+ fe_surroundings coarse={coarse} fine={fine}
xsensor sense sensor cs={sensor_pf*1p}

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

* dc ties for the phase-2 loop gain: 1 GH carries under 10 fA through the
* transient and opens the loop above 1 kHz, while at dc it holds each floating
* or high-gain node at the value that the settled transient left on it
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
.tran 0.2n 23.6u 0 1n uic
.csparam first_coarse = {coarse}
.csparam first_fine = {fine}
.csparam rise_low_fine = {fine_raw(sensor_pf, charge, coarse - 1)}
.csparam fall_coarse = {coarse_at(sensor_pf, -charge)}
.csparam fall_fine = {fine_raw(sensor_pf, -charge, coarse_at(sensor_pf, -charge))}
.csparam fall_low_fine = {fine_raw(sensor_pf, -charge, coarse_at(sensor_pf, -charge) - 1)}
.csparam small_coarse = {coarse_of(1.5)}
.csparam small_fine = {fine_of(1.5)}
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
set ties = ( out_p out_n xota.vctl ota_inp ota_inn sum_p sum_n o1p o1n xota1.vctl a1p a1n )
set untied = ( vcm_fe vcm_mod vctrl xota.fp xota.fn xota.tail xota.pbias xota1.fp xota1.fn
+ xota1.tail xota1.pbias )
save v(p2) v(p2e) v(p1e) v(vddd)
foreach node $ties $untied
  save v($node)
end

* five cycles on the estimated codes, then the fine code is moved by the step's
* own error: a static offset of a few millivolts (the output common mode between
* phases, the charge left on sum_n) varies with the corner
stop when time > 5.7u
run
set work = $curplot
let logic = v(vddd)[length(v(vddd))-1]

* the steps: a row each, in order rise with the fine code high (the loop gain's
* case), rise with it low, fall with it high, fall with it low
let case_end = vector(4)*0
let case_target = vector(4)*0
let case_coarse = vector(4)*0
let case_fine = vector(4)*0
let case_high = vector(4)*0
let estimate = vector(4)*0
let case_target[0] = 0.3
let case_target[1] = 0.3
let case_target[2] = -0.3
let case_target[3] = -0.3
let case_coarse[0] = first_coarse
let case_coarse[1] = first_coarse - 1
let case_coarse[2] = fall_coarse
let case_coarse[3] = fall_coarse - 1
let estimate[0] = first_fine
let estimate[1] = rise_low_fine
let estimate[2] = fall_fine
let estimate[3] = fall_low_fine
let case_high[0] = 1
let case_high[2] = 1

let fine_lsb = logic*0.3/256*2/2.4
let vd = v(out_p) - v(out_n)
meas tran start_last when v(p1e)=0.6 fall=last
meas tran end_last when v(p2e)=0.6 fall=last
meas tran step_first find vd at=end_last-2n
meas tran zero_first find vd at=start_last
let code = first_fine + floor((0.3 - step_first + zero_first)/fine_lsb + 0.5)
let code = code*(code gt 0)
let code = code - (code - 255)*(code gt 255)
echo "fine_corrected = $&code"
let shift = code - first_fine
let case_fine[0] = code
let rest = code
let weight = 128
foreach bit 7 6 5 4 3 2 1 0
  let high = rest ge weight
  let rest = rest - weight*high
  let weight = weight/2
  let level = logic*high
  alter @v.xsurround.xcodes.vf{$bit}[dc] = level
end
delete all
stop when time > 8.45u
resume

* late in the last phase 2: the values to hold
let last = length(v(p2)) - 1
let held = vector(23)
let index = 0
foreach node $ties $untied
  let held[index] = v($node)[last]
  let index = index + 1
end
let case_end[0] = 8.55u
delete all
stop when time > 8.55u
resume

* each further split whose estimate, moved by the first case's error, lies in
* range, 5 us a case from the end of the last one. Codes are set early in
* phase 1, and the fine DAC's output settles with a tail of about 0.2 us, so
* the next phase 2 carries a few percent of a code change and the one after it
* under 0.1 %. The error of the second step moves the fine code, and the
* figure is taken on the fifth phase 2, checked for drift against the fourth.
let start = 8.55u
foreach number 1 2 3
  let fine_estimate = estimate[$number] + shift
  let reachable = (case_coarse[$number] ge 0) and (fine_estimate ge 0) and (fine_estimate le 255)
  if reachable
    let rest = case_coarse[$number]
    let weight = 8
    foreach bit 3 2 1 0
      let high = rest ge weight
      let rest = rest - weight*high
      let weight = weight/2
      let level = logic*high
      alter @v.xsurround.xcodes.vc{$bit}[dc] = level
    end
    let rest = fine_estimate
    let weight = 128
    foreach bit 7 6 5 4 3 2 1 0
      let high = rest ge weight
      let rest = rest - weight*high
      let weight = weight/2
      let level = logic*high
      alter @v.xsurround.xcodes.vf{$bit}[dc] = level
    end
    delete all
    let stop_time = start + 2u
    set stop_at = "$&stop_time"
    stop when time > $stop_at
    resume
    let vd = v(out_p) - v(out_n)
    meas tran start_last when v(p1e)=0.6 fall=last
    meas tran end_last when v(p2e)=0.6 fall=last
    meas tran step_first find vd at=end_last-2n
    meas tran zero_first find vd at=start_last
    let code = fine_estimate + floor((case_target[$number] - step_first + zero_first)/fine_lsb + 0.5)
    let code = code*(code gt 0)
    let code = code - (code - 255)*(code gt 255)
    let rest = code
    let weight = 128
    foreach bit 7 6 5 4 3 2 1 0
      let high = rest ge weight
      let rest = rest - weight*high
      let weight = weight/2
      let level = logic*high
      alter @v.xsurround.xcodes.vf{$bit}[dc] = level
    end
    let case_fine[$number] = code
    let coarse_now = case_coarse[$number]
    echo "case $number: coarse $&coarse_now, fine $&fine_estimate then $&code"
    delete all
    let stop_time = start + 5u
    set stop_at = "$&stop_time"
    stop when time > $stop_at
    resume
    let case_end[$number] = stop_time
    let start = stop_time
  else
    let coarse_now = case_coarse[$number]
    echo "case $number: no fine code reaches it on coarse code $&coarse_now"
  end
end
delete all
let vd = v(out_p) - v(out_n)
let cm = (v(out_p) + v(out_n))/2 - v(vcm_fe)
let phase2 = v(p2)
let early2 = v(p2e)
let early1 = v(p1e)
wrdata fe_step.txt vd cm phase2 early2 early1
setplot new
let row = vector(4)
setscale row
let case_end = {$work}.case_end
let case_target = {$work}.case_target
let case_coarse = {$work}.case_coarse
let case_fine = {$work}.case_fine
let case_high = {$work}.case_high
wrdata fe_cases.txt case_end case_target case_coarse case_fine case_high
setplot $work

* the loop gain is taken on the first case's codes
let rest = first_coarse
let weight = 8
foreach bit 3 2 1 0
  let high = rest ge weight
  let rest = rest - weight*high
  let weight = weight/2
  let level = logic*high
  alter @v.xsurround.xcodes.vc{$bit}[dc] = level
end
let rest = case_fine[0]
let weight = 128
foreach bit 7 6 5 4 3 2 1 0
  let high = rest ge weight
  let rest = rest - weight*high
  let weight = weight/2
  let level = logic*high
  alter @v.xsurround.xcodes.vf{$bit}[dc] = level
end

* lower bounds of the floating nodes' capacitance (F), at 0.9 of the nominal
* MIM: 0.5 pF for vctl (its two 14 um CMFB capacitors), 1 pF for the OTA
* inputs (CDS capacitor in series with the summing node), 2.5 pF for sum_p
* (C_F and the pad), 8 pF for sum_n (CM0 and CM1)
compose capacitance values 0 0 0.5p 1p 1p 2.5p 8p 0 0 0.5p 0 0 0 0 0 0 0 0 0 0 0 0 0

* loop gain at 6 pF
* kind of each row: 1 driven, 2 floating, 3 untied
compose kind values 1 1 2 2 2 2 2 1 1 2 1 1 3 3 3 3 3 3 3 3 3 3 3

* tie currents, and the resistance of every tie of kind 1 from an operating
* point with its source alone moved by 10 mV. Tie values go to alter as
* vectors, because $& prints six digits and a 70 dB output would move by
* millivolts.
let index = 0
foreach node $ties
  let tie = held[index]
  let index = index + 1
  set source = "$&index"
  alter @vf{$source}[dc] = tie
end
op
set op_plot = $curplot
let operating = vector(23)
let current = 0*vector(23)
let index = 0
foreach node $ties
  let operating[index] = v($node)
  let index = index + 1
  set source = "$&index"
  let current[index - 1] = i(l{$source})
end
foreach node $untied
  let operating[index] = v($node)
  let index = index + 1
end
setplot $work
let operating = {$op_plot}.operating
let current = {$op_plot}.current
let scale = capacitance
let index = 0
foreach node $ties
  let index = index + 1
  if kind[index - 1] eq 1
    set source = "$&index"
    let tie = held[index - 1] + 10m
    alter @vf{$source}[dc] = tie
    op
    let moved = i(l{$source})
    set moved_plot = $curplot
    setplot $work
    let scale[index - 1] = -10m/({$moved_plot}.moved - current[index - 1])
    destroy $moved_plot
    let tie = held[index - 1]
    alter @vf{$source}[dc] = tie
  end
end
setplot new
let node = vector(23)
setscale node
let held = {$work}.held
let operating = {$work}.operating
let current = {$work}.current
let kind = {$work}.kind
let scale = {$work}.scale
wrdata ties_6pf.txt held operating current kind scale
setplot $op_plot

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
* transient on its own codes, then the same ties. The circuit is altered in
* place rather than reset, so that the analysis time in the log covers both runs.
setplot $work
alter @c.xsensor.csensor[capacitance] = 1.5p
let rest = small_fine
let weight = 128
foreach bit 7 6 5 4 3 2 1 0
  let high = rest ge weight
  let rest = rest - weight*high
  let weight = weight/2
  let level = logic*high
  alter @v.xsurround.xcodes.vf{$bit}[dc] = level
end
let rest = small_coarse
let weight = 8
foreach bit 3 2 1 0
  let high = rest ge weight
  let rest = rest - weight*high
  let weight = weight/2
  let level = logic*high
  alter @v.xsurround.xcodes.vc{$bit}[dc] = level
end
save v(p2)
foreach node $ties $untied
  save v($node)
end
stop when time > 5.45u
tran 1n 5.6u 0 5n uic
set work = $curplot
let last = length(v(p2)) - 1
let held = vector(23)
let index = 0
foreach node $ties $untied
  let held[index] = v($node)[last]
  let index = index + 1
end
delete all
resume
compose capacitance values 0 0 0.5p 1p 1p 2.5p 8p 0 0 0.5p 0 0 0 0 0 0 0 0 0 0 0 0 0
compose kind values 1 1 2 2 2 2 2 1 1 2 1 1 3 3 3 3 3 3 3 3 3 3 3

* tie currents, and the resistance of every tie of kind 1 from an operating
* point with its source alone moved by 10 mV
let index = 0
foreach node $ties
  let tie = held[index]
  let index = index + 1
  set source = "$&index"
  alter @vf{$source}[dc] = tie
end
op
set op_plot = $curplot
let operating = vector(23)
let current = 0*vector(23)
let index = 0
foreach node $ties
  let operating[index] = v($node)
  let index = index + 1
  set source = "$&index"
  let current[index - 1] = i(l{$source})
end
foreach node $untied
  let operating[index] = v($node)
  let index = index + 1
end
setplot $work
let operating = {$op_plot}.operating
let current = {$op_plot}.current
let scale = capacitance
let index = 0
foreach node $ties
  let index = index + 1
  if kind[index - 1] eq 1
    set source = "$&index"
    let tie = held[index - 1] + 10m
    alter @vf{$source}[dc] = tie
    op
    let moved = i(l{$source})
    set moved_plot = $curplot
    setplot $work
    let scale[index - 1] = -10m/({$moved_plot}.moved - current[index - 1])
    destroy $moved_plot
    let tie = held[index - 1]
    alter @vf{$source}[dc] = tie
  end
end
setplot new
let node = vector(23)
setscale node
let held = {$work}.held
let operating = {$work}.operating
let current = {$work}.current
let kind = {$work}.kind
let scale = {$work}.scale
wrdata ties_1p5pf.txt held operating current kind scale
setplot $op_plot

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
rusage all
.endc
.end
