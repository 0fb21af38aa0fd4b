coarse_lock: test-mode coarse search of the whole readout at 3.0 pF
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/readout.spice
.include common/canceller_cosim.spice
.include common/environment.spice
.param vddd=1.2

* MIM scale of this corner, for the ideal coarse code
.param mim = {cap_carea/1.5e-15}

xsupplies vdda vddd clk ibias bench_supplies

* reset released at 4.2 us, ahead of the rising edge at 4.5 us; the run ends
* at 70 us, so a lock later than 65 edges leaves lock_time unmeasured and
* fails the bench
vrst rst_in 0 pwl(0 0 4.2u 0 4.202u {vddd})
xrstbuf rst_n rst_in vddd 0 sg13g2_buf_1
vtest test_in 0 pwl(0 0 0.5u {vddd})
xtestbuf test_mode test_in vddd 0 sg13g2_buf_1

xsensor sense sensor

xlogic clk rst_n test_mode bit coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 int_rst coarse_lock vddd 0
+ canceller_cosim vlogic={vddd}
xdut vdda 0 clk ibias sense coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 int_rst bit readout

.option method=gear reltol=1e-4 klu acct
.save v(clk) v(bit) v(int_rst) v(coarse_lock) v(coarse3) v(coarse2) v(coarse1) v(coarse0)
+ v(xdut.fe_p) v(xdut.fe_n) v(xdut.xmod.o1p) v(xdut.xmod.o1n) v(xdut.xmod.o2p) v(xdut.xmod.o2n) v(xdut.vctrl)
+ v(vddd) v(mim_scale)

* code bits and logic level as the run ends, the MIM scale through a source;
* the post script counts the edges and takes the code error from these, since
* ngspice evaluates measures twice after a tran started from .control
vmim mim_scale 0 {mim}
rmim mim_scale 0 1meg
.meas tran lock_time when v(coarse_lock)={vddd/2} rise=1
.meas tran logic_high find v(vddd) at=69.9u
.meas tran mim_scale_value find v(mim_scale) at=69.9u
.meas tran bit3 find v(coarse3) at=69.9u
.meas tran bit2 find v(coarse2) at=69.9u
.meas tran bit1 find v(coarse1) at=69.9u
.meas tran bit0 find v(coarse0) at=69.9u

* ngspice cuts trtol to 1 for the whole circuit once XSPICE devices are
* present; xtrtol puts back the default, which halves the time points
* without moving the integrator samples by more than 1 mV. The analysis is
* started here alone, because a .tran card as well would run it twice.
.control
set xtrtol=7
tran 5n 70u 0 20n uic
write coarse_lock.raw
.endc
.end
