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

.control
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
meas tran t1f10 when v(p1)=lo fall=1 td=2.9u
meas tran t2er10 when v(p2e)=lo rise=1 td=2.9u
meas tran p1_rise trig v(p1) val=lo rise=1 td=2.4u targ v(p1) val=hi rise=1 td=2.4u
meas tran p1_fall trig v(p1) val=hi fall=1 td=2.9u targ v(p1) val=lo fall=1 td=2.9u
meas tran iavg avg vdda#branch from=2u to=3u

let gaps = vector(4)
let gaps[0] = t1er - t2f
let gaps[1] = t1ebf - t2bf
let gaps[2] = t2er - t1f
let gaps[3] = t2ebf - t1bf
let leads = vector(2)
let leads[0] = t1f - t1ef
let leads[1] = t2f - t2ef
let edges = vector(2)
let edges[0] = p1_rise
let edges[1] = p1_fall
let gap_ns = vecmin(gaps)*1e9
let gap_max_ns = vecmax(gaps)*1e9
let gap_strict_ns = (t2er10 - t1f10)*1e9
let lead_ns = vecmin(leads)*1e9
let edge_ns = vecmax(edges)*1e9
let power_uw = -iavg*v(vdda)[0]*1e6
print gap_ns gap_max_ns gap_strict_ns lead_ns edge_ns power_uw
.endc
.end
