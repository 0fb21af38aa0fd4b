clkgen_gap: clkgen non-overlap gap and early lead
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vssa vssa 0 0
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k
xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vssa clkgen

* 1 pF of switch gates and wiring on every phase
xl1 p1 vssa cap_cmim w=25.8u l=25.8u
xl2 p1b vssa cap_cmim w=25.8u l=25.8u
xl3 p1e vssa cap_cmim w=25.8u l=25.8u
xl4 p1eb vssa cap_cmim w=25.8u l=25.8u
xl5 p2 vssa cap_cmim w=25.8u l=25.8u
xl6 p2b vssa cap_cmim w=25.8u l=25.8u
xl7 p2e vssa cap_cmim w=25.8u l=25.8u
xl8 p2eb vssa cap_cmim w=25.8u l=25.8u

* the clock starts low, so the operating point is phase 2; without these
* levels gmin and source stepping fail on the twelve-stage delay chains
.nodeset v(p1)=0 v(p1b)={vdd} v(p1e)=0 v(p1eb)={vdd} v(p2)={vdd} v(p2b)=0 v(p2e)={vdd} v(p2eb)=0

.control
set wr_singlescale
set wr_vecnames
save p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vdda#branch
tran 0.1n 4u
let h = 0.5*v(vdda)[0]
let lo = 0.1*v(vdda)[0]
let hi = 0.9*v(vdda)[0]

* after the rising clk edge at 2.5 us
meas tran t2f when v(p2)=h fall=1 td=2.4u
meas tran t2bf when v(p2b)=h rise=1 td=2.4u
meas tran t1er when v(p1e)=h rise=1 td=2.4u
meas tran t1ebf when v(p1eb)=h fall=1 td=2.4u
meas tran t2ef when v(p2e)=h fall=1 td=2.4u

* after the falling clk edge at 3.0 us
meas tran t1ef when v(p1e)=h fall=1 td=2.9u
meas tran t1f when v(p1)=h fall=1 td=2.9u
meas tran t1bf when v(p1b)=h rise=1 td=2.9u
meas tran t2er when v(p2e)=h rise=1 td=2.9u
meas tran t2ebf when v(p2eb)=h fall=1 td=2.9u

* the switches conduct far below half the supply, so the strict gap runs from the
* last gate of the old phase reaching 10 % of its swing to the first of the new one
meas tran rise_p2_off when v(p2)=lo fall=1 td=2.4u
meas tran rise_p2b_off when v(p2b)=hi rise=1 td=2.4u
meas tran rise_p2e_off when v(p2e)=lo fall=1 td=2.4u
meas tran rise_p2eb_off when v(p2eb)=hi rise=1 td=2.4u
meas tran rise_p1_on when v(p1)=lo rise=1 td=2.4u
meas tran rise_p1b_on when v(p1b)=hi fall=1 td=2.4u
meas tran rise_p1e_on when v(p1e)=lo rise=1 td=2.4u
meas tran rise_p1eb_on when v(p1eb)=hi fall=1 td=2.4u

meas tran fall_p1_off when v(p1)=lo fall=1 td=2.9u
meas tran fall_p1b_off when v(p1b)=hi rise=1 td=2.9u
meas tran fall_p1e_off when v(p1e)=lo fall=1 td=2.9u
meas tran fall_p1eb_off when v(p1eb)=hi rise=1 td=2.9u
meas tran fall_p2_on when v(p2)=lo rise=1 td=2.9u
meas tran fall_p2b_on when v(p2b)=hi fall=1 td=2.9u
meas tran fall_p2e_on when v(p2e)=lo rise=1 td=2.9u
meas tran fall_p2eb_on when v(p2eb)=hi fall=1 td=2.9u

meas tran p1_rise trig v(p1) val=lo rise=1 td=2.4u targ v(p1) val=hi rise=1 td=2.4u
meas tran p1_fall trig v(p1) val=hi fall=1 td=2.9u targ v(p1) val=lo fall=1 td=2.9u
meas tran iavg avg vdda#branch from=2u to=3u
meas tran supply find v(vdda) at=2u

* one row of edge times for the post script
set wave = $curplot
setplot new
let row = vector(1)
let t2f = {$wave}.t2f
let t2bf = {$wave}.t2bf
let t1er = {$wave}.t1er
let t1ebf = {$wave}.t1ebf
let t2ef = {$wave}.t2ef
let t1ef = {$wave}.t1ef
let t1f = {$wave}.t1f
let t1bf = {$wave}.t1bf
let t2er = {$wave}.t2er
let t2ebf = {$wave}.t2ebf
let rise_p2_off = {$wave}.rise_p2_off
let rise_p2b_off = {$wave}.rise_p2b_off
let rise_p2e_off = {$wave}.rise_p2e_off
let rise_p2eb_off = {$wave}.rise_p2eb_off
let rise_p1_on = {$wave}.rise_p1_on
let rise_p1b_on = {$wave}.rise_p1b_on
let rise_p1e_on = {$wave}.rise_p1e_on
let rise_p1eb_on = {$wave}.rise_p1eb_on
let fall_p1_off = {$wave}.fall_p1_off
let fall_p1b_off = {$wave}.fall_p1b_off
let fall_p1e_off = {$wave}.fall_p1e_off
let fall_p1eb_off = {$wave}.fall_p1eb_off
let fall_p2_on = {$wave}.fall_p2_on
let fall_p2b_on = {$wave}.fall_p2b_on
let fall_p2e_on = {$wave}.fall_p2e_on
let fall_p2eb_on = {$wave}.fall_p2eb_on
let p1_rise = {$wave}.p1_rise
let p1_fall = {$wave}.p1_fall
let iavg = {$wave}.iavg
let supply = {$wave}.supply
setscale row
wrdata clkgen_edges.txt t2f t2bf t1er t1ebf t2ef t1ef t1f t1bf t2er t2ebf rise_p2_off rise_p2b_off rise_p2e_off rise_p2eb_off rise_p1_on rise_p1b_on rise_p1e_on rise_p1eb_on fall_p1_off fall_p1b_off fall_p1e_off fall_p1eb_off fall_p2_on fall_p2b_on fall_p2e_on fall_p2eb_on p1_rise p1_fall iavg supply
.endc
.end
