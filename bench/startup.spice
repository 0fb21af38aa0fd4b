startup: output common mode of every OTA after the supply ramp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include common/codes.spice
.include ../spice/readout.spice
.param vddd=1.2

* lock codes of a 3.0 pF sensor, as in fe_signal
.param mim = {cap_carea/1.5e-15}
.param node = 3.55
.param coarse = {floor((0.5*node - 0.55*mim)/(0.2*mim))}
.param xfine = {1 - (0.5*node - 0.2*coarse*mim)/mim}
.param fine = {max(0, min(255, floor((xfine - 0.15)/0.3*256 + 0.5)))}

* supplies ramp from zero with the clock running from the start of the ramp
vdda vdda 0 pwl(0 0 0.5u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vddd})
iref vdda ibias 10u
vclk clk_in 0 pulse(0 {vddd} 0.5u 2n 2n 0.498u 1u)
xclkbuf clk clk_in vddd 0 sg13g2_buf_4

xcodes coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vddd 0
+ code_source coarse={coarse} fine={fine} vlogic={vddd}
vrst rst_in 0 0
xbrst int_rst rst_in vddd 0 sg13g2_buf_1

* 3.0 pF sensor through its 2 kohm lead, 0.5 pF of pad
csensor plate 0 3p
rlead plate sense 2k
cpad sense 0 0.5p

* the fine DAC and the comparator stay in, since cv_net needs Vctrl and the
* integrators' feedback needs the bit
xdut vdda 0 clk ibias sense coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 int_rst bit readout
cbit bit 0 5f

.option method=gear reltol=1e-4 acct
.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(xdut.fe_p) v(xdut.fe_n) v(xdut.vcm_fe) v(xdut.vcm_mod)
+ v(xdut.xmod.o1p) v(xdut.xmod.o1n) v(xdut.xmod.o2p) v(xdut.xmod.o2n) v(xdut.p1) v(xdut.p2)
tran 5n 30.5u 0 5n uic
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
