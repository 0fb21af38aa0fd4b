* bench surroundings of the readout and its front end

* Supplies ramp from zero, so a transient needs no operating point; the dc
* values serve the loop benches' operating points, where the clock's dc value
* picks the phase (high is phase 1).
.subckt bench_supplies vdda vddd clk ibias params: delay=0.5u
vdda vdda 0 dc {vdd} pwl(0 0 0.5u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 0.5u {vddd})
iref vdda ibias 10u
vclk clk_in 0 dc 0 pulse(0 {vddd} {delay} 2n 2n 0.498u 1u)
xclkbuf clk clk_in vddd 0 sg13g2_buf_4
.ends bench_supplies

* sensor through its 2 kohm lead, 0.5 pF of pad
.subckt sensor sense params: cs=3p
csensor plate 0 {cs}
rlead plate sense 2k
cpad sense 0 0.5p
.ends sensor

* what readout holds around its front end: phases, bias, references, and the
* fine DAC on codes driven through logic buffers
.subckt fe_surroundings clk ibias vctrl vcm_fe vcm_mod iref_fe iref_int1 iref_int2
+ coarse3 coarse2 coarse1 coarse0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vddd
+ params: coarse=0 fine=0
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdda 0 clkgen
xbias ibias iref_fe iref_int1 iref_int2 iref_buf vdda 0 bias
xvcm vdda 0 vcm_fe vcm_mod vcm_ref
xcodes coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vddd 0
+ code_source coarse={coarse} fine={fine} vlogic={vddd}
xfine fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vctrl iref_buf vdda 0 fine_dac
.ends fe_surroundings

* codes and int_rst of the whole readout, through logic buffers
.subckt readout_codes coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4
+ fine3 fine2 fine1 fine0 int_rst vddd params: coarse=0 fine=0
xcodes coarse3 coarse2 coarse1 coarse0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vddd 0
+ code_source coarse={coarse} fine={fine} vlogic={vddd}
vrst rst_in 0 0
xbrst int_rst rst_in vddd 0 sg13g2_buf_1
.ends readout_codes
