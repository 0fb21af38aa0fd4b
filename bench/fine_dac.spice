fine_dac: settled Vctrl over all 256 codes
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}

* code drivers
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xd7 fine7 b7 vddd vssa sg13g2_buf_1
xd6 fine6 b6 vddd vssa sg13g2_buf_1
xd5 fine5 b5 vddd vssa sg13g2_buf_1
xd4 fine4 b4 vddd vssa sg13g2_buf_1
xd3 fine3 b3 vddd vssa sg13g2_buf_1
xd2 fine2 b2 vddd vssa sg13g2_buf_1
xd1 fine1 b1 vddd vssa sg13g2_buf_1
xd0 fine0 b0 vddd vssa sg13g2_buf_1

* dac, buffer and C_A
xdac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdac vdda vssa fdac
xbuf vdac vctrl vctrl iref vdda vssa dac_buf
xca vctrl vssa cap_cmim w=25.8e-6 l=25.8e-6 m=1
iref vdda iref 5u

.control
set num_threads=1
op
set first = $curplot
let logic = v(vddd)
setplot new
set results = $curplot
let logic = {$first}.logic
let vctrl = vector(256)
let passed = 0
let tail_vsd = 0
let code = 0

while code lt 256
  let bit = code - 2*floor(code/2)
  let drive = bit*logic
  alter vb0 dc = $&drive
  let bit = floor(code/2) - 2*floor(code/4)
  let drive = bit*logic
  alter vb1 dc = $&drive
  let bit = floor(code/4) - 2*floor(code/8)
  let drive = bit*logic
  alter vb2 dc = $&drive
  let bit = floor(code/8) - 2*floor(code/16)
  let drive = bit*logic
  alter vb3 dc = $&drive
  let bit = floor(code/16) - 2*floor(code/32)
  let drive = bit*logic
  alter vb4 dc = $&drive
  let bit = floor(code/32) - 2*floor(code/64)
  let drive = bit*logic
  alter vb5 dc = $&drive
  let bit = floor(code/64) - 2*floor(code/128)
  let drive = bit*logic
  alter vb6 dc = $&drive
  let bit = floor(code/128)
  let drive = bit*logic
  alter vb7 dc = $&drive
  op
  set point = $curplot

* a failed op falls back silently to a transient one, so a point counts only with both string
* ends within half a segment of their taps, the dac output between them and the buffer following it
  let supply = v(vdda)
  let lower = 0.15 + 0.3*floor({$results}.code/16)/16
  let low_ok = abs(v(xdac.low_end)/supply - lower) lt 0.3/32
  let high_ok = abs(v(xdac.high_end)/supply - lower - 0.3/16) lt 0.3/32
  let inside = v(vdac) ge v(xdac.low_end) and v(vdac) le v(xdac.high_end)
  let settled = low_ok and high_ok and inside and abs(v(vctrl) - v(vdac)) lt 5m
  let now = v(vctrl)
  let vsd = v(vdda) - v(xbuf.tail)

  setplot $results
  let vctrl[code] = {$point}.now
  let good = 0
  let good = {$point}.settled
  if good = 1
    let passed = passed + 1
  end
  if code = 255
    let tail_vsd = {$point}.vsd
  end
  destroy $point
  let code = code + 1
end

let steps = vctrl[1,255] - vctrl[0,254]
let step_min_mv = 1000*vecmin(steps)
if passed = 256
  echo "step_min_mv = $&step_min_mv"
  echo "tail_vsd = $&tail_vsd"
else
  echo "fine_dac: only $&passed of 256 operating points passed the DC check, no figure printed"
end
.endc
.end
