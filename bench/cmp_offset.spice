cmp_offset: comparator input offset from a slow ramp up and down
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vssa vssa 0 0
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 48n 100n)
rclk clk_src clk 200

* differential input from -15 mV to +15 mV and back, 0.5 mV a decision
vinp inp_src 0 pwl(0 {vdd/2-7.5m} 0.5u {vdd/2-7.5m} 6.5u {vdd/2+7.5m} 12.5u {vdd/2-7.5m})
vinn inn_src 0 pwl(0 {vdd/2+7.5m} 0.5u {vdd/2+7.5m} 6.5u {vdd/2-7.5m} 12.5u {vdd/2+7.5m})
rinp inp_src inp 2k
rinn inn_src inn 2k
xdut inp inn clk q qb vdda vssa cmp

* feedback switch gates and wiring
xlq q vssa cap_cmim w=8.2u l=8.2u
xlqb qb vssa cap_cmim w=8.2u l=8.2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save q inp inn vdda
tran 0.1n 12.5u
linearize q inp inn vdda
set wave = $curplot

* input at each rising clock edge, decision at the end of its high phase
let cycles = 120
let input = vector(120)*0
let decision = input
let supply = input
let dt = time[1] - time[0]
let k = 0
while k lt cycles
  let edge = floor((0.5u + k*100n + 1n)/dt + 0.5)
  let late = floor((0.5u + k*100n + 46n)/dt + 0.5)
  let input[k] = v(inp)[edge] - v(inn)[edge]
  let decision[k] = v(q)[late]
  let supply[k] = v(vdda)[late]
  let k = k + 1
end

setplot new
let cycle = vector(120)
let input = {$wave}.input
let decision = {$wave}.decision
let supply = {$wave}.supply
setscale cycle
wrdata cmp_offset_cycles.txt input decision supply
.endc
.end
