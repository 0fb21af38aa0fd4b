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
save clk q qb vdda vdda#branch
tran 0.05n 5u
let h = 0.5*v(vdda)[0]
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
meas tran q_held_high find v(q) at=2.45u
meas tran q_held_low find v(q) at=3.45u
meas tran iavg avg vdda#branch from=1u to=5u

let small = vector(4)
let small[0] = tq1 - tc1
let small[1] = tb1 - tc1
let small[2] = tq2 - tc2
let small[3] = tb2 - tc2
let large = vector(4)
let large[0] = tq3 - tc3
let large[1] = tb3 - tc3
let large[2] = tq4 - tc4
let large[3] = tb4 - tc4
let decision_1mv_ns = vecmax(small)*1e9
let decision_100mv_ns = vecmax(large)*1e9
let hold_ok = (q_held_high gt 0.9*v(vdda)[0]) * (q_held_low lt 0.1*v(vdda)[0])
let current_ua = -iavg*1e6
print decision_1mv_ns decision_100mv_ns hold_ok current_ua
.endc
.end
