cmfb_loop: common-mode loop gain of every OTA in place, front end in phase 2, integrators in their integrating phases
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include common/codes.spice
.include ../spice/fine_dac.spice
.param vddd=1.2

* lock codes of a 3.0 pF sensor, as in fe_signal
.param mim = {cap_carea/1.5e-15}
.param node = 3.55
.param coarse = {floor((0.5*node - 0.55*mim)/(0.2*mim))}
.param xfine = {1 - (0.5*node - 0.2*coarse*mim)/mim}
.param fine = {max(0, min(255, floor((xfine - 0.15)/0.3*256 + 0.5)))}

* supplies ramp from zero in the transient; the operating points take their dc
* values, and the clock's dc value picks the phase (high is phase 1)
vdda vdda 0 dc {vdd} pwl(0 0 0.5u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 0.5u {vddd})
iref vdda ibias 10u
vclk clk_in 0 dc 0 pulse(0 {vddd} 0.5u 2n 2n 0.498u 1u)
xclkbuf clk clk_in vddd 0 sg13g2_buf_4
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdda 0 clkgen
xbias ibias iref_fe iref_int1 iref_int2 iref_buf vdda 0 bias
xvcm vdda 0 vcm_fe vcm_mod vcm_ref

xcodes coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vddd 0
+ code_source coarse={coarse} fine={fine} vlogic={vddd}
xfine fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vctrl iref_buf vdda 0 fine_dac
vrst rst_in 0 0
xbrst int_rst rst_in vddd 0 sg13g2_buf_1

* 3.0 pF sensor through its 2 kohm lead, 0.5 pF of pad
csensor plate 0 3p
rlead plate sense 2k
cpad sense 0 0.5p

* ota_open is the run's ota with its output devices' drains on drivep and
* driven, apart from everything else on its outputs, since its CMFB capacitors
* sense the output pins inside the cell and a break at the pins leaves the
* common-mode loop closed

* front end, opened at its OTA outputs
xnet sense sum_p sum_n ota_inp ota_inn out_p out_n vctrl vcm_fe p1 p1b p1e p1eb p2 p2b vdda 0 cv_net
xbank coarse3 coarse2 coarse1 coarse0 sum_p vcm_fe p1b p2 vdda 0 cc_bank
xota ota_inp ota_inn out_p out_n vcm_fe iref_fe p1e p1eb p1 p1b p2 p2b vdda 0 d0p d0n ota_open
vinj0p out_p d0p dc 0 ac 0
vinj0n out_n d0n dc 0 ac 0
iinj0p 0 out_p dc 0 ac 0
iinj0n 0 out_n dc 0 ac 0

* modulator, each integrator OTA opened at its outputs
xint1 out_p out_n a1p a1n o1p o1n bit bitb int_rst vcm_mod p2 p2b p2e p2eb p1 p1b vdda 0 int_net
xota1 a1p a1n o1p o1n vcm_mod iref_int1 0 vdda p1 p1b p2 p2b vdda 0 d1p d1n ota_open
vinj1p o1p d1p dc 0 ac 0
vinj1n o1n d1n dc 0 ac 0
iinj1p 0 o1p dc 0 ac 0
iinj1n 0 o1n dc 0 ac 0
xint2 o1p o1n a2p a2n o2p o2n bit bitb int_rst vcm_mod p1 p1b p1e p1eb p2 p2b vdda 0 int_net2
xota2 a2p a2n o2p o2n vcm_mod iref_int2 0 vdda p1 p1b p2 p2b vdda 0 d2p d2n ota_open
vinj2p o2p d2p dc 0 ac 0
vinj2n o2n d2n dc 0 ac 0
iinj2p 0 o2p dc 0 ac 0
iinj2n 0 o2n dc 0 ac 0
xcmp o2p o2n p1 bit bitb vdda 0 cmp

* dc fixtures: 1 GH carries under 10 fA through the transient and opens above
* 1 kHz, while at dc it ties each floating, high-gain or latched node to the
* value that the settled transient left on it; without the two on the clock
* generator's cross-coupled gates the operating point fails at ss_cold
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
l22 xclk.a1_0 f22 1e9
l23 xclk.a2_0 f23 1e9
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

.option method=gear reltol=1e-4 acct
.tran 0.2n 6.6u 0 0.5n uic
.control
set wr_singlescale
set wr_vecnames
set ties = ( out_p out_n xota.vctl ota_inp ota_inn sum_p sum_n o1p o1n xota1.vctl a1p a1n
+ o2p o2n xota2.vctl a2p a2n bit bitb xcmp.outp xcmp.outn xclk.a1_0 xclk.a2_0 )
save v(vddd) v(out_p) v(out_n) v(xota.vctl) v(ota_inp) v(ota_inn) v(sum_p) v(sum_n)
+ v(o1p) v(o1n) v(xota1.vctl) v(a1p) v(a1n) v(o2p) v(o2n) v(xota2.vctl) v(a2p) v(a2n)
+ v(bit) v(bitb) v(xcmp.outp) v(xcmp.outn) v(xclk.a1_0) v(xclk.a2_0)

* late in phase 1 and late in the phase 2 after it: the fixtures' values
stop when time > 5.95u
run
set held_plot = $curplot
let last = length(v(vddd)) - 1
let logic = v(vddd)[last]
let held1 = vector(23)
let index = 0
foreach node $ties
  let held1[index] = v($node)[last]
  let index = index + 1
end
delete all
stop when time > 6.45u
resume
let last = length(v(vddd)) - 1
let held2 = vector(23)
let index = 0
foreach node $ties
  let held2[index] = v($node)[last]
  let index = index + 1
end
delete all
resume

* both injection sources of a pair in phase, so only the common mode is driven

* integrator 1 in phase 1, where C_S joins C_C
alter @vclk[dc] = $&logic
let index = 0
foreach node $ties
  let tie = held1[index]
  let index = index + 1
  set source = "$&index"
  alter @vf{$source}[dc] = $&tie
end
op
let tied = vector(23)
let index = 0
foreach node $ties
  let tied[index] = v($node)
  let index = index + 1
end
set op_plot = $curplot
setplot new
let held = {$held_plot}.held1
let tied = {$op_plot}.tied
wrdata ties_phase1.txt held tied
setplot $op_plot
alter @vinj1p[acmag] = 0.5
alter @vinj1n[acmag] = 0.5
ac dec 20 1k 1g
let vo = v(d1p) + v(d1n)
let vf = v(o1p) + v(o1n)
let va = v(xota1.vctl)
let vo_re = real(vo)
let vo_im = imag(vo)
let vf_re = real(vf)
let vf_im = imag(vf)
let va_re = real(va)
let va_im = imag(va)
wrdata cm_int1_voltage.txt vo_re vo_im vf_re vf_im va_re va_im
alter @vinj1p[acmag] = 0
alter @vinj1n[acmag] = 0
alter @iinj1p[acmag] = 0.5
alter @iinj1n[acmag] = 0.5
ac dec 20 1k 1g
let is = i(vinj1p) + i(vinj1n)
let if = 1 - is
let is_re = real(is)
let is_im = imag(is)
let if_re = real(if)
let if_im = imag(if)
wrdata cm_int1_current.txt is_re is_im if_re if_im
alter @iinj1p[acmag] = 0
alter @iinj1n[acmag] = 0

* front end and integrator 2 in phase 2, on C_C alone
alter @vclk[dc] = 0
setplot $held_plot
let index = 0
foreach node $ties
  let tie = held2[index]
  let index = index + 1
  set source = "$&index"
  alter @vf{$source}[dc] = $&tie
end
op
let tied = vector(23)
let index = 0
foreach node $ties
  let tied[index] = v($node)
  let index = index + 1
end
set op_plot = $curplot
setplot new
let held = {$held_plot}.held2
let tied = {$op_plot}.tied
wrdata ties_phase2.txt held tied
setplot $op_plot
alter @vinj0p[acmag] = 0.5
alter @vinj0n[acmag] = 0.5
ac dec 20 1k 1g
let vo = v(d0p) + v(d0n)
let vf = v(out_p) + v(out_n)
let va = v(xota.vctl)
let vo_re = real(vo)
let vo_im = imag(vo)
let vf_re = real(vf)
let vf_im = imag(vf)
let va_re = real(va)
let va_im = imag(va)
wrdata cm_fe_voltage.txt vo_re vo_im vf_re vf_im va_re va_im
alter @vinj0p[acmag] = 0
alter @vinj0n[acmag] = 0
alter @iinj0p[acmag] = 0.5
alter @iinj0n[acmag] = 0.5
ac dec 20 1k 1g
let is = i(vinj0p) + i(vinj0n)
let if = 1 - is
let is_re = real(is)
let is_im = imag(is)
let if_re = real(if)
let if_im = imag(if)
wrdata cm_fe_current.txt is_re is_im if_re if_im
alter @iinj0p[acmag] = 0
alter @iinj0n[acmag] = 0
alter @vinj2p[acmag] = 0.5
alter @vinj2n[acmag] = 0.5
ac dec 20 1k 1g
let vo = v(d2p) + v(d2n)
let vf = v(o2p) + v(o2n)
let va = v(xota2.vctl)
let vo_re = real(vo)
let vo_im = imag(vo)
let vf_re = real(vf)
let vf_im = imag(vf)
let va_re = real(va)
let va_im = imag(va)
wrdata cm_int2_voltage.txt vo_re vo_im vf_re vf_im va_re va_im
alter @vinj2p[acmag] = 0
alter @vinj2n[acmag] = 0
alter @iinj2p[acmag] = 0.5
alter @iinj2n[acmag] = 0.5
ac dec 20 1k 1g
let is = i(vinj2p) + i(vinj2n)
let if = 1 - is
let is_re = real(is)
let is_im = imag(is)
let if_re = real(if)
let if_im = imag(if)
wrdata cm_int2_current.txt is_re is_im if_re if_im
alter @iinj2p[acmag] = 0
alter @iinj2n[acmag] = 0
rusage all
.endc
.end
