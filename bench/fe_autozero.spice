fe_autozero: phase-1 autozero loop of the front end, broken between the CDS switches and the OTA inputs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include common/codes.spice
.include common/environment.spice
.include common/lock_codes.spice
.include ../spice/fine_dac.spice

xsupplies vdda vddd clk ibias bench_supplies
xsensor sense sensor cs=3p
xsurround clk ibias vctrl vcm_fe vcm_mod iref_fe iref_int1 iref_int2
+ coarse3 coarse2 coarse1 coarse0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vddd
+ fe_surroundings coarse={coarse} fine={fine}

* front end; ota_open is the run's ota with its input pair's gates on gate_p
* and gate_n, so the break leaves the CDS switches, their off twins and C_CDS
* on ota_inp and ota_inn
xnet sense sum_p sum_n ota_inp ota_inn out_p out_n vctrl vcm_fe p1 p1b p1e p1eb p2 p2b vdda 0 cv_net
xbank coarse3 coarse2 coarse1 coarse0 sum_p vcm_fe p1b p2 vdda 0 cc_bank
xota ota_inp ota_inn out_p out_n vcm_fe iref_fe p1e p1eb p1 p1b p2 p2b vdda 0 gate_p gate_n ota_open
vinj_p gate_p ota_inp dc 0 ac 0
vinj_n gate_n ota_inn dc 0 ac 0
iinj_p 0 gate_p dc 0 ac 0
iinj_n 0 gate_n dc 0 ac 0

* integrator 1 as load, its feedback held and its integrating capacitor
* shorted, so that its OTA stays at its common mode
xint1 out_p out_n a1p a1n o1p o1n 0 vdda vdda vcm_mod p2 p2b p2e p2eb p1 p1b vdda 0 int_net
xota1 a1p a1n o1p o1n vcm_mod iref_int1 0 vdda p1 p1b p2 p2b vdda 0 ota

* dc ties: 1 GH carries under 10 fA through the transient and opens above
* 1 kHz. Without the ties on the outputs and the input pair's gates the
* phase-1 operating point fails to converge, and the transient fallback ends
* a volt off the transient. Each output still sees its CDS switch (about
* 1 kohm) to a held gate, so its resistance with the other ties held is that
* of the switch and not the OTA's open-loop one.
l1 out_p f1 1e9
l2 out_n f2 1e9
l3 gate_p f3 1e9
l4 gate_n f4 1e9
l5 o1p f5 1e9
l6 o1n f6 1e9
l7 xota.vctl f7 1e9
l8 xota1.vctl f8 1e9
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0
vf8 f8 0 0

.option method=gear reltol=1e-4

* the operating points are taken in phase 1, from which the clock generator's
* inverter chains must start to converge at ss_cold
.nodeset v(clk)={vddd} v(p1)={vdd} v(p1b)=0 v(p1e)={vdd} v(p1eb)=0 v(p2)=0 v(p2b)={vdd} v(p2e)=0 v(p2eb)={vdd}
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12

* tied nodes first (outputs and gates kind 1, CMFB nodes kind 2 with the CC
* pair's capacitance less 15 %), then the untied ones (kind 3)
set nodes = ( out_p out_n gate_p gate_n o1p o1n xota.vctl xota1.vctl sum_p sum_n
+ vcm_fe xota.fp xota.fn xota.tail xota.pbias a1p a1n )
save i(vinj_p) i(vinj_n) v(vddd) v(ota_inp) v(ota_inn) v(gate_p) v(gate_n) i(vf1) i(vf2) i(vf3) i(vf4) i(vf5) i(vf6) i(vf7) i(vf8)
foreach node $nodes
  save v($node)
end

* late in phase 1 on the lock codes: the values to hold. In phase 1 every C_C
* unit sits on vcm_fe whatever the code, so the other two codes take the same
* point, which their own tie check confirms.
tran 0.2n 5.95u 0 0.5n uic
set held_plot = $curplot
let last = length(v(vddd)) - 1
let logic = v(vddd)[last]
let held = vector(17)
let index = 0
foreach node $nodes
  let held[index] = v($node)[last]
  let index = index + 1
end
compose kinds values 1 1 1 1 1 1 2 2 3 3 3 3 3 3 3 3 3
alter @v.xsupplies.vclk[dc] = $&logic
let index = 0
while index < 8
  let tie = held[index]
  let index = index + 1
  set source = "$&index"
  alter @vf{$source}[dc] = tie
end

* the lock code, then the whole bank off and on, through the code sources
foreach case 0 1 2
  if $case = 1
    foreach bit 3 2 1 0
      alter @v.xsurround.xcodes.vc{$bit}[dc] = 0
    end
  end
  if $case = 2
    foreach bit 3 2 1 0
      alter @v.xsurround.xcodes.vc{$bit}[dc] = $&logic
    end
  end
  op
  set op_plot = $curplot
  let operating = vector(17)
  let current = vector(17)*0
  let index = 0
  foreach node $nodes
    let operating[index] = v($node)
    let index = index + 1
  end
  let index = 0
  while index < 8
    let index = index + 1
    set source = "$&index"
    let current[index - 1] = i(vf{$source})
  end

  * each output's and gate's resistance from its tie moved by 1 mV, the
  * others held; the code changes no dc path in phase 1, so the lock code's
  * resistances serve the other two
  if $case = 0
    let scale = vector(17)*0
    let scale[6] = 0.5e-12
    let scale[7] = 0.5e-12
    foreach tied 1 2 3 4 5 6
      let index = $tied - 1
      let moved = {$held_plot}.held[index] + 1e-3
      alter @vf{$tied}[dc] = moved
      op
      let stepped = i(vf{$tied})
      set step_plot = $curplot
      setplot $op_plot
      let scale[index] = -1e-3/({$step_plot}.stepped - current[index])
      destroy $step_plot
      let tie = {$held_plot}.held[index]
      alter @vf{$tied}[dc] = tie
    end
    set scale_plot = $op_plot
  end

  setplot new
  let held = {$held_plot}.held
  let operating = {$op_plot}.operating
  let current = {$op_plot}.current
  let kind = {$held_plot}.kinds
  let scale = {$scale_plot}.scale
  let node = vector(17)
  setscale node
  wrdata ties{$case}.txt held operating current kind scale

  * differential double injection at the break
  setplot $op_plot
  alter @vinj_p[acmag] = 0.5
  alter @vinj_n[acmag] = 0.5
  alter @vinj_n[acphase] = 180
  ac dec 20 1k 1g
  let vo = v(ota_inp) - v(ota_inn)
  let vf = v(gate_p) - v(gate_n)
  let va = v(out_p) - v(out_n)
  let vo_re = real(vo)
  let vo_im = imag(vo)
  let vf_re = real(vf)
  let vf_im = imag(vf)
  let va_re = real(va)
  let va_im = imag(va)
  wrdata az{$case}_voltage.txt vo_re vo_im vf_re vf_im va_re va_im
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
  wrdata az{$case}_current.txt is_re is_im if_re if_im
  alter @iinj_p[acmag] = 0
  alter @iinj_n[acmag] = 0
  setplot $held_plot
end
rusage all
.endc
.end
