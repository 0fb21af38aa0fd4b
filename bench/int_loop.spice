int_loop: loop gain of each integrator OTA in its integrating phase, in place
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include common/codes.spice
.include common/environment.spice
.include common/lock_codes.spice
.include ../spice/fine_dac.spice
.param vddd=1.2

xsupplies vdda vddd clk ibias bench_supplies
xsurround clk ibias vctrl vcm_fe vcm_mod iref_fe iref_int1 iref_int2
+ coarse3 coarse2 coarse1 coarse0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vddd
+ fe_surroundings coarse={coarse} fine={fine}
xsensor sense sensor cs=3p
vrst rst_in 0 0
xbrst int_rst rst_in vddd 0 sg13g2_buf_1

* front end
xnet sense sum_p sum_n ota_inp ota_inn out_p out_n vctrl vcm_fe p1 p1b p1e p1eb p2 p2b vdda 0 cv_net
xbank coarse3 coarse2 coarse1 coarse0 sum_p vcm_fe p1b p2 vdda 0 cc_bank
xota ota_inp ota_inn out_p out_n vcm_fe iref_fe p1e p1eb p1 p1b p2 p2b vdda 0 ota

* modulator, each integrator OTA opened at its outputs
xint1 out_p out_n a1p a1n o1p o1n bit bitb int_rst vcm_mod p2 p2b p2e p2eb p1 p1b vdda 0 int_net
xota1 a1p a1n d1p d1n vcm_mod iref_int1 0 vdda p1 p1b p2 p2b vdda 0 ota
vinj1p o1p d1p dc 0 ac 0
vinj1n o1n d1n dc 0 ac 0
iinj1p 0 o1p dc 0 ac 0
iinj1n 0 o1n dc 0 ac 0
xint2 o1p o1n a2p a2n o2p o2n bit bitb int_rst vcm_mod p1 p1b p1e p1eb p2 p2b vdda 0 int_net2
xota2 a2p a2n d2p d2n vcm_mod iref_int2 0 vdda p1 p1b p2 p2b vdda 0 ota
vinj2p o2p d2p dc 0 ac 0
vinj2n o2n d2n dc 0 ac 0
iinj2p 0 o2p dc 0 ac 0
iinj2n 0 o2n dc 0 ac 0
xcmp o2p o2n p1 bit bitb vdda 0 cmp

* dc ties: 1 GH carries under 10 fA through the transient and opens above
* 1 kHz, while at dc it holds each floating, high-gain or latched node at the
* value that the settled transient left on it; without the two on the clock
* generator's cross-coupled gates the operating point fails at ss_cold. The
* integrator OTAs' pbias is held too: their CMFB capacitors leave it some 40 uV
* off its dc value in the transient, and vctl, held at its transient value,
* makes up for that offset, so a pbias at its dc value pushes 20 nA out of
* each output.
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
l13 o2p f13 1e9
l14 o2n f14 1e9
l15 xota2.vctl f15 1e9
l16 a2p f16 1e9
l17 a2n f17 1e9
l18 bit f18 1e9
l19 bitb f19 1e9
l20 xcmp.outp f20 1e9
l21 xcmp.outn f21 1e9
l22 xsurround.xclk.a1_0 f22 1e9
l23 xsurround.xclk.a2_0 f23 1e9
l24 xota1.pbias f24 1e9
l25 xota2.pbias f25 1e9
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
vf13 f13 0 0
vf14 f14 0 0
vf15 f15 0 0
vf16 f16 0 0
vf17 f17 0 0
vf18 f18 0 0
vf19 f19 0 0
vf20 f20 0 0
vf21 f21 0 0
vf22 f22 0 0
vf23 f23 0 0
vf24 f24 0 0
vf25 f25 0 0

.option method=gear reltol=1e-4 acct
.tran 1n 9.1u 0 5n uic
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
set ties = ( out_p out_n xota.vctl ota_inp ota_inn sum_p sum_n o1p o1n xota1.vctl a1p a1n
+ o2p o2n xota2.vctl a2p a2n bit bitb xcmp.outp xcmp.outn xsurround.xclk.a1_0 xsurround.xclk.a2_0
+ xota1.pbias xota2.pbias )
set untied = ( vcm_fe vcm_mod vctrl xota.fp xota.fn xota.tail xota.pbias xota1.fp xota1.fn
+ xota1.tail xota2.fp xota2.fn xota2.tail )
save v(vddd)
foreach node $ties $untied
  save v($node)
end

* The integrators settle with a tail of about 90 ns at ss_cold, which a
* 0.5 us phase leaves some 40 uV from equilibrium at their inputs, and their
* open-loop gain turns that into tens of millivolts at a tie. The clock is
* therefore held high from 5.6 us and low from 7.5 us, and the values are
* taken at the end of each long phase.
stop when time > 5.6u
run
set work = $curplot
let last = length(v(vddd)) - 1
let logic = v(vddd)[last]
alter @v.xsupplies.vclk[pulse] = [ $&logic $&logic 0 2n 2n 0.498u 1u ]
delete all
stop when time > 7.5u
resume
let last = length(v(vddd)) - 1
let held1 = vector(38)
let index = 0
foreach node $ties $untied
  let held1[index] = v($node)[last]
  let index = index + 1
end
delete all
alter @v.xsupplies.vclk[pulse] = [ 0 0 0 2n 2n 0.498u 1u ]
stop when time > 9.0u
resume
let last = length(v(vddd)) - 1
let held2 = vector(38)
let index = 0
foreach node $ties $untied
  let held2[index] = v($node)[last]
  let index = index + 1
end
delete all
resume

* lower bounds of the floating nodes' capacitance (F), at 0.9 of the nominal
* MIM: 0.5 pF for vctl (its two 14 um CMFB capacitors), 1 pF for the
* front-end OTA inputs (CDS capacitor in series with the summing node), 2.5 pF
* for sum_p (C_F and the pad), 8 pF for sum_n (CM0 and CM1), 1.5 pF and
* 0.8 pF for the inputs of integrators 1 and 2 (their C_I)
compose capacitance values 0 0 0.5p 1p 1p 2.5p 8p 0 0 0.5p 1.5p 1.5p 0 0 0.5p 0.8p 0.8p 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0

* integrator 1 in phase 1
alter @v.xsupplies.vclk[dc] = logic
let held = held1
* kind of each row: 1 driven, 2 floating, 3 untied
compose kind values 1 1 2 1 1 1 1 1 1 2 2 2 1 1 2 2 2 1 1 1 1 1 1 1 1
+ 3 3 3 3 3 3 3 3 3 3 3 3 3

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
let operating = vector(38)
let current = 0*vector(38)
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
let node = vector(38)
setscale node
let held = {$work}.held
let operating = {$work}.operating
let current = {$work}.current
let kind = {$work}.kind
let scale = {$work}.scale
wrdata ties_phase1.txt held operating current kind scale
setplot $op_plot

alter @vinj1p[acmag] = 0.5
alter @vinj1n[acmag] = 0.5
alter @vinj1n[acphase] = 180
ac dec 20 1k 1g
let vo = v(d1p) - v(d1n)
let vf = v(o1p) - v(o1n)
let va = v(a1p) - v(a1n)
let vo_re = real(vo)
let vo_im = imag(vo)
let vf_re = real(vf)
let vf_im = imag(vf)
let va_re = real(va)
let va_im = imag(va)
wrdata int1_voltage.txt vo_re vo_im vf_re vf_im va_re va_im
alter @vinj1p[acmag] = 0
alter @vinj1n[acmag] = 0
alter @iinj1p[acmag] = 0.5
alter @iinj1n[acmag] = 0.5
alter @iinj1n[acphase] = 180
ac dec 20 1k 1g
let is = i(vinj1p) - i(vinj1n)
let if = 1 - is
let is_re = real(is)
let is_im = imag(is)
let if_re = real(if)
let if_im = imag(if)
wrdata int1_current.txt is_re is_im if_re if_im
alter @iinj1p[acmag] = 0
alter @iinj1n[acmag] = 0

* integrator 2 in phase 2
alter @v.xsupplies.vclk[dc] = 0
setplot $work
let held = held2
compose kind values 1 1 2 2 2 2 2 1 1 2 2 2 1 1 2 2 2 1 1 1 1 1 1 1 1
+ 3 3 3 3 3 3 3 3 3 3 3 3 3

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
let operating = vector(38)
let current = 0*vector(38)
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
let node = vector(38)
setscale node
let held = {$work}.held
let operating = {$work}.operating
let current = {$work}.current
let kind = {$work}.kind
let scale = {$work}.scale
wrdata ties_phase2.txt held operating current kind scale
setplot $op_plot

alter @vinj2p[acmag] = 0.5
alter @vinj2n[acmag] = 0.5
alter @vinj2n[acphase] = 180
ac dec 20 1k 1g
let vo = v(d2p) - v(d2n)
let vf = v(o2p) - v(o2n)
let va = v(a2p) - v(a2n)
let vo_re = real(vo)
let vo_im = imag(vo)
let vf_re = real(vf)
let vf_im = imag(vf)
let va_re = real(va)
let va_im = imag(va)
wrdata int2_voltage.txt vo_re vo_im vf_re vf_im va_re va_im
alter @vinj2p[acmag] = 0
alter @vinj2n[acmag] = 0
alter @iinj2p[acmag] = 0.5
alter @iinj2n[acmag] = 0.5
alter @iinj2n[acphase] = 180
ac dec 20 1k 1g
let is = i(vinj2p) - i(vinj2n)
let if = 1 - is
let is_re = real(is)
let is_im = imag(is)
let if_re = real(if)
let if_im = imag(if)
wrdata int2_current.txt is_re is_im if_re if_im
rusage all
.endc
.end
