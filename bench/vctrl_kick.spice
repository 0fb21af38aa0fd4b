vctrl_kick: Vctrl at the end of phase 1 against its settled value, fine codes 0 and 255
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include common/codes.spice
.include common/environment.spice
.include ../spice/frontend.spice
.include ../spice/fine_dac.spice
.param vddd=1.2

* coarse codes that keep the front end in its range at fine codes 0 and 255
.param mim = {cap_carea/1.5e-15}
.param node = 3.55
.param coarse = {max(0, min(15, floor((0.5*node - 0.85*mim)/(0.2*mim) + 0.5)))}
.param coarse_top = {max(0, min(15, floor((0.5*node - (0.85 - 0.3*255/256)*mim)/(0.2*mim) + 0.5)))}
.csparam coarse_top = {coarse_top}

* the clock stays low (phase 2, C_A on vdda) for 6 us, so Vctrl settles with
* C_A not switching before the first phase 1
xsupplies vdda vddd clk ibias bench_supplies delay=6u
xsurround clk ibias vctrl vcm_fe vcm_mod iref_fe iref_int1 iref_int2
+ coarse3 coarse2 coarse1 coarse0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vddd
+ fe_surroundings coarse={coarse} fine=0
xsensor sense sensor

xfe sense fe_p fe_n vctrl coarse3 coarse2 coarse1 coarse0 vcm_fe iref_fe
+ p1 p1b p1e p1eb p2 p2b vdda 0 frontend

* integrator 1 as the front end's load, its feedback held
xint1 fe_p fe_n a1p a1n o1p o1n 0 vdda 0 vcm_mod p2 p2b p2e p2eb p1 p1b vdda 0 int_net
xota1 a1p a1n o1p o1n vcm_mod iref_int1 0 vdda p1 p1b p2 p2b vdda 0 ota

.option method=gear reltol=1e-4 acct
.control
set wr_singlescale
set wr_vecnames
save v(vctrl) v(p1) v(p1e) v(vddd)
stop when time > 10.6u
tran 0.2n 18.2u 0 2n uic

* code 255 on its own coarse code from 10.6 us, in phase 2; the clock is held
* low again until 13.6 us, so that Vctrl settles before its second burst
let logic = v(vddd)[length(v(vddd)) - 1]
foreach bit 7 6 5 4 3 2 1 0
  alter @v.xsurround.xcodes.vf{$bit}[dc] = $&logic
end
let rest = coarse_top
let bit = 3
foreach weight 8 4 2 1
  let high = floor(rest/$weight)
  let rest = rest - $weight*high
  let level = high*logic
  set index = "$&bit"
  alter @v.xsurround.xcodes.vc{$index}[dc] = $&level
  let bit = bit - 1
end
alter @v.xsupplies.vclk[pulse] = [ 0 $&logic 13.6u 2n 2n 0.498u 1u ]
delete all
resume

let phase1 = v(p1)
let early1 = v(p1e)
let code = 255*(time gt 10.6e-6)
wrdata vctrl_kick.txt vctrl phase1 early1 code
rusage all
.endc
.end
