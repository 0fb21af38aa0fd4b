startup: output common mode of every OTA after the supply ramp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include common/codes.spice
.include common/environment.spice
.include common/lock_codes.spice
.include ../spice/readout.spice
.param vddd=1.2

* supplies ramp from zero with the clock running from the start of the ramp
xsupplies vdda vddd clk ibias bench_supplies
xsensor sense sensor
xcodes coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 int_rst vddd
+ readout_codes coarse={coarse} fine={fine}

* the fine DAC and the comparator stay in, since cv_net needs Vctrl and the
* integrators' feedback needs the bit
xdut vdda 0 clk ibias sense coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 int_rst bit readout
cbit bit 0 5f

* a breakpoint 15 ns after each rising clock edge, after phase 2 has fallen
* (10 to 15 ns) and before phase 1 rises (16 to 24 ns), so the run meets the
* phase-1 edge in short steps rather than in one long step that the truncation
* test may reject (doc/simulation_speed.rst, Cause of the stops)
vbreak break 0 pulse(0 1 {0.5u + 15n} 1n 1n 0.498u 1u)
rbreak break 0 1meg

* the run ends after the phase-1 end at 21 us, so that a start-up just inside
* 20 us of the supply's 90 % point is followed by settled phase ends
.option method=gear reltol=1e-4 acct
.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(xdut.fe_p) v(xdut.fe_n) v(xdut.vcm_fe) v(xdut.vcm_mod)
+ v(xdut.xmod.o1p) v(xdut.xmod.o1n) v(xdut.xmod.o2p) v(xdut.xmod.o2n) v(xdut.p1) v(xdut.p2)
tran 5n 21.1u 0 20n uic
let supply = v(vdda)
let fe = (v(xdut.fe_p) + v(xdut.fe_n))/2 - v(xdut.vcm_fe)
let int1 = (v(xdut.xmod.o1p) + v(xdut.xmod.o1n))/2 - v(xdut.vcm_mod)
let int2 = (v(xdut.xmod.o2p) + v(xdut.xmod.o2n))/2 - v(xdut.vcm_mod)
let phase1 = v(xdut.p1)
let phase2 = v(xdut.p2)
wrdata startup.txt supply fe int1 int2 phase1 phase2
rusage all
.endc
.end
