cmp_decision: comparator decision time at 1 mV and 100 mV
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vssa vssa 0 0
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 200

* differential input stepped while clk is low: -100m, +1m, -1m, +100m, -100m
vinp inp_src 0 pwl(0 {vdd/2-0.05} 1.2u {vdd/2-0.05} 1.201u {vdd/2+0.0005} 2.2u {vdd/2+0.0005}
+ 2.201u {vdd/2-0.0005} 3.2u {vdd/2-0.0005} 3.201u {vdd/2+0.05} 4.2u {vdd/2+0.05} 4.201u {vdd/2-0.05})
vinn inn_src 0 pwl(0 {vdd/2+0.05} 1.2u {vdd/2+0.05} 1.201u {vdd/2-0.0005} 2.2u {vdd/2-0.0005}
+ 2.201u {vdd/2+0.0005} 3.2u {vdd/2+0.0005} 3.201u {vdd/2-0.05} 4.2u {vdd/2-0.05} 4.201u {vdd/2+0.05})
rinp inp_src inp 2k
rinn inn_src inn 2k
xdut inp inn clk q qb vdda vssa cmp

* feedback switch gates and wiring
xlq q vssa cap_cmim w=8.2u l=8.2u
xlqb qb vssa cap_cmim w=8.2u l=8.2u

.control
set wr_singlescale
set wr_vecnames
save clk q qb xdut.sp xdut.sn vdda vdda#branch
tran 0.05n 5u
let h = 0.5*v(vdda)[0]

* q or qb toggles only where the decision differs from the last one, which an
* offset above 1 mV prevents, so each edge time starts at -1 and keeps it when its
* meas fails; the latch inputs fall once in every decision whichever way it goes
let latch = (v(xdut.sp) + v(xdut.sn))/2
let latch_level = 0.75*v(vdda)[0]
let tq1 = -1
let tb1 = -1
let tq2 = -1
let tb2 = -1
let tq3 = -1
let tb3 = -1
let tq4 = -1
let tb4 = -1
meas tran tc1 when v(clk)=h rise=1 td=1.4u
meas tran tq1 when v(q)=h rise=1 td=1.4u
meas tran tb1 when v(qb)=h fall=1 td=1.4u
meas tran tc2 when v(clk)=h rise=1 td=2.4u
meas tran tq2 when v(q)=h fall=1 td=2.4u
meas tran tb2 when v(qb)=h rise=1 td=2.4u
meas tran tc3 when v(clk)=h rise=1 td=3.4u
meas tran tq3 when v(q)=h rise=1 td=3.4u
meas tran tb3 when v(qb)=h fall=1 td=3.4u
meas tran tc4 when v(clk)=h rise=1 td=4.4u
meas tran tq4 when v(q)=h fall=1 td=4.4u
meas tran tb4 when v(qb)=h rise=1 td=4.4u
meas tran tl1 when latch=latch_level fall=1 td=1.4u
meas tran tl2 when latch=latch_level fall=1 td=2.4u
meas tran tl3 when latch=latch_level fall=1 td=3.4u
meas tran tl4 when latch=latch_level fall=1 td=4.4u
meas tran q_held_high find v(q) at=2.45u
meas tran q_held_low find v(q) at=3.45u
meas tran iavg avg vdda#branch from=1u to=5u
meas tran supply find v(vdda) at=1u

* one row of edge times for the post script
set wave = $curplot
setplot new
let row = vector(1)
let tc1 = {$wave}.tc1
let tq1 = {$wave}.tq1
let tb1 = {$wave}.tb1
let tc2 = {$wave}.tc2
let tq2 = {$wave}.tq2
let tb2 = {$wave}.tb2
let tc3 = {$wave}.tc3
let tq3 = {$wave}.tq3
let tb3 = {$wave}.tb3
let tc4 = {$wave}.tc4
let tq4 = {$wave}.tq4
let tb4 = {$wave}.tb4
let tl1 = {$wave}.tl1
let tl2 = {$wave}.tl2
let tl3 = {$wave}.tl3
let tl4 = {$wave}.tl4
let q_held_high = {$wave}.q_held_high
let q_held_low = {$wave}.q_held_low
let iavg = {$wave}.iavg
let supply = {$wave}.supply
setscale row
wrdata cmp_edges.txt tc1 tq1 tb1 tc2 tq2 tb2 tc3 tq3 tb3 tc4 tq4 tb4 tl1 tl2 tl3 tl4 q_held_high q_held_low iavg supply
.endc
.end
