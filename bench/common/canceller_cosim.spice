* canceller logic in d_cosim, with a kit inverter on every output

* The deck must include the kit's sg13g2_stdcell.spice, and vlogic must be the
* deck's vddd. $ROOT is replaced by the project's root before a run.
* Hold rst_n low across at least one rising clk edge. d_cosim starts its
* inputs at 0 without an event, so a reset low from time zero acts only there.
.subckt canceller_cosim clk rst_n test_mode bit
+ coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ int_rst coarse_lock vddd vssd
+ params: vlogic=1.2

* input bridges
* A single threshold is used, because an X between two thresholds is a
* posedge in Verilog and would clock the logic twice on one clk edge.
ain [%vd(clk vssd) %vd(rst_n vssd) %vd(test_mode vssd) %vd(vssd vssd)
+ %vd(vssd vssd) %vd(vssd vssd) %vd(bit vssd)]
+ [dclk drst_n dtest_mode dscan_en dscan_in dforce dbit] bridge_in
.model bridge_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=5e-10 fall_delay=5e-10

* logic
* Inputs and outputs follow the module's port order, vectors MSB first.
alogic [dclk drst_n dtest_mode dscan_en dscan_in dforce dbit]
+ [dcoarse3 dcoarse2 dcoarse1 dcoarse0
+ dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dint_rst dpdm dcoarse_lock dfine_lock dscan_out] canceller_vvp
.model canceller_vvp d_cosim simulation="ivlng" delay=5e-10
+ sim_args=["$ROOT/build/rtl/canceller.vvp"]

* output bridges
aout [dcoarse3 dcoarse2 dcoarse1 dcoarse0
+ dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dint_rst dcoarse_lock]
+ [ncoarse3 ncoarse2 ncoarse1 ncoarse0
+ nfine7 nfine6 nfine5 nfine4 nfine3 nfine2 nfine1 nfine0
+ nint_rst ncoarse_lock] bridge_out
.model bridge_out dac_bridge out_low={vlogic} out_high=0 out_undef={vlogic/2}
+ t_rise=1e-9 t_fall=1e-9

* output inverters
* The bridges drive the complement. Each inverter has the output stage of the
* kit buffer it replaces, which saves the buffer's input stage.
xbc3 coarse3 ncoarse3 vddd vssd sg13g2_inv_1
xbc2 coarse2 ncoarse2 vddd vssd sg13g2_inv_1
xbc1 coarse1 ncoarse1 vddd vssd sg13g2_inv_1
xbc0 coarse0 ncoarse0 vddd vssd sg13g2_inv_1
xbf7 fine7 nfine7 vddd vssd sg13g2_inv_1
xbf6 fine6 nfine6 vddd vssd sg13g2_inv_1
xbf5 fine5 nfine5 vddd vssd sg13g2_inv_1
xbf4 fine4 nfine4 vddd vssd sg13g2_inv_1
xbf3 fine3 nfine3 vddd vssd sg13g2_inv_1
xbf2 fine2 nfine2 vddd vssd sg13g2_inv_1
xbf1 fine1 nfine1 vddd vssd sg13g2_inv_1
xbf0 fine0 nfine0 vddd vssd sg13g2_inv_1
xbint int_rst nint_rst vddd vssd sg13g2_inv_2
xblock coarse_lock ncoarse_lock vddd vssd sg13g2_inv_1
.ends canceller_cosim
