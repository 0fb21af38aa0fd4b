* readout analog macro
.include frontend.spice
.include modulator.spice
.include fine_dac.spice

.subckt readout vdda vssa clk ibias sense coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 int_rst bit
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vssa clkgen
xbias ibias iref_fe iref_int1 iref_int2 iref_buf vdda vssa bias
xvcm vdda vssa vcm_fe vcm_mod vcm_ref

xfe sense fe_p fe_n vctrl coarse3 coarse2 coarse1 coarse0 vcm_fe iref_fe
+ p1 p1b p1e p1eb p2 p2b vdda vssa frontend
xfine fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vctrl iref_buf vdda vssa fine_dac
xmod fe_p fe_n bit bitb int_rst vcm_mod iref_int1 iref_int2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vssa modulator
.ends readout
