* canceller logic in d_cosim, with kit buffers on every output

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
+ [acoarse3 acoarse2 acoarse1 acoarse0
+ afine7 afine6 afine5 afine4 afine3 afine2 afine1 afine0
+ aint_rst acoarse_lock] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=1e-9 t_fall=1e-9

* output buffers
xbc3 coarse3 acoarse3 vddd vssd sg13g2_buf_1
xbc2 coarse2 acoarse2 vddd vssd sg13g2_buf_1
xbc1 coarse1 acoarse1 vddd vssd sg13g2_buf_1
xbc0 coarse0 acoarse0 vddd vssd sg13g2_buf_1
xbf7 fine7 afine7 vddd vssd sg13g2_buf_1
xbf6 fine6 afine6 vddd vssd sg13g2_buf_1
xbf5 fine5 afine5 vddd vssd sg13g2_buf_1
xbf4 fine4 afine4 vddd vssd sg13g2_buf_1
xbf3 fine3 afine3 vddd vssd sg13g2_buf_1
xbf2 fine2 afine2 vddd vssd sg13g2_buf_1
xbf1 fine1 afine1 vddd vssd sg13g2_buf_1
xbf0 fine0 afine0 vddd vssd sg13g2_buf_1
xbint int_rst aint_rst vddd vssd sg13g2_buf_2
xblock coarse_lock acoarse_lock vddd vssd sg13g2_buf_1
.ends canceller_cosim
