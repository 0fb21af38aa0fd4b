power: analog supply power of the whole readout with the codes held
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include common/codes.spice
.include common/environment.spice
.include ../spice/readout.spice
.param vddd=1.2

xsupplies vdda vddd clk ibias bench_supplies
xsensor sense sensor

* lock codes of a 3.0 pF sensor at typical: coarse 5, fine 85
xcodes coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 int_rst vddd
+ readout_codes coarse=5 fine=85

xdut vdda 0 clk ibias sense coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 int_rst bit readout
cbit bit 0 5f

* the run ends just past the clock's fall at 10 us, so that the post can
* average over whole cycles from 6 us
.option method=gear reltol=1e-4 klu acct
.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(clk) i(v.xsupplies.vdda)
tran 5n 10.01u 0 5n uic
let supply = v(vdda)
let drawn = -i(v.xsupplies.vdda)
let clock = v(clk)
wrdata power.txt supply drawn clock
rusage all
.endc
.end
