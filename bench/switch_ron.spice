switch_ron: on-resistance of the mid-rail switches from vssa to vdda
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* rshunt gives the gates and plates that no switch reaches a dc path
.option rshunt=1e12

vdda vdda 0 {vdd}
vssa vssa 0 0
vmid mid 0 {vdd/2}
vlevel level 0 0

* each switch is on with one terminal at level and the other held 5 mV below it
* by its own source, whose current is the switch's alone
.param drop = 5m

* cv_net in phase 1: summing-node and C_F resets
xcv1 sense1 sum_p1 sum_n1 mid mid mid mid mid level vdda vssa vdda vssa vssa vdda vdda vssa cv_net
vrp level sum_p1 {drop}
vrn level sum_n1 {drop}
vfrp level xcv1.fb_p {drop}
vfrn level xcv1.fb_n {drop}

* cv_net in phase 2: sense switch and C_F output switches
xcv2 level sum_p2 mid mid mid level level mid mid vssa vdda vssa vdda vdda vssa vdda vssa cv_net
vsc level sum_p2 {drop}
vfop level xcv2.fb_p {drop}
vfon level xcv2.fb_n {drop}

* cc_bank in phase 1 with every bit set: C_C bottoms to vcm_fe
xcc vdda vdda vdda vdda mid level vssa vssa vdda vssa cc_bank
vcc0 level xcc.bot0 {drop}
vcc1 level xcc.bot1 {drop}
vcc2 level xcc.bot2 {drop}
vcc3 level xcc.bot3 {drop}

* ota in phase 1 with autozero, unbiased: CDS switches and CMFB output switches
xota1 inp1 inn1 level level mid vssa vdda vssa vdda vssa vssa vdda vdda vssa ota
vaz1 level inn1 {drop}
vaz2 level inp1 {drop}
vs0 level xota1.sbp {drop}
vs4 level xota1.sbn {drop}
vctl1 xota1.vctl level 0
vs1 level xota1.stp {drop}
vs5 level xota1.stn {drop}

* ota in phase 2: CMFB switches to vcm and pbias
xota2 mid mid mid mid level vssa vssa vdda vssa vdda vdda vssa vdda vssa ota
vs2 level xota2.sbp {drop}
vs6 level xota2.sbn {drop}
vpbias2 xota2.pbias level 0
vs3 level xota2.stp {drop}
vs7 level xota2.stn {drop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(vdda)
dc vlevel 0 $&top 0.01
let drop = 5m
let sense = drop/abs(i(vsc))
let sum_p_reset = drop/abs(i(vrp))
let sum_n_reset = drop/abs(i(vrn))
let cf_reset_p = drop/abs(i(vfrp))
let cf_reset_n = drop/abs(i(vfrn))
let cf_out_p = drop/abs(i(vfop))
let cf_out_n = drop/abs(i(vfon))
let cc_1 = drop/abs(i(vcc0))
let cc_2 = drop/abs(i(vcc1))
let cc_4 = drop/abs(i(vcc2))
let cc_8 = drop/abs(i(vcc3))
let cds_p = drop/abs(i(vaz1))
let cds_n = drop/abs(i(vaz2))
let cmfb_out_p = drop/abs(i(vs0))
let cmfb_out_n = drop/abs(i(vs4))
let cmfb_vcm_p = drop/abs(i(vs2))
let cmfb_vcm_n = drop/abs(i(vs6))
let cmfb_vctl_p = drop/abs(i(vs1))
let cmfb_vctl_n = drop/abs(i(vs5))
let cmfb_pbias_p = drop/abs(i(vs3))
let cmfb_pbias_n = drop/abs(i(vs7))
let swept = v(level)
let vdda_level = v(vdda)
wrdata switch_ron.txt swept vdda_level sense sum_p_reset sum_n_reset cf_reset_p cf_reset_n cf_out_p cf_out_n cc_1 cc_2 cc_4 cc_8 cds_p cds_n cmfb_out_p cmfb_out_n cmfb_vcm_p cmfb_vcm_n cmfb_vctl_p cmfb_vctl_n cmfb_pbias_p cmfb_pbias_n
.endc
.end
