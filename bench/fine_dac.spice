fine_dac: settled Vctrl over all 256 codes
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}

* bench current into the bias cell, as the whole circuit gets it
ibias vdda ibias 10u
xbias ibias iref_fe iref_int1 iref_int2 iref_buf vdda vssa bias

* the other references end in the diodes of their own blocks
xdfe iref_fe iref_fe vssa vssa sg13_lv_nmos w=64u l=2u ng=16 m=1
xdint1 iref_int1 iref_int1 vssa vssa sg13_lv_nmos w=64u l=2u ng=16 m=1
xdint2 iref_int2 iref_int2 vssa vssa sg13_lv_nmos w=64u l=2u ng=16 m=1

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
xbuf vdac vctrl vctrl iref_buf vdda vssa dac_buf
xca vctrl vssa cap_cmim w=25.8e-6 l=25.8e-6 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set first = $curplot
let logic = v(vddd)
setplot new
set results = $curplot
let logic = {$first}.logic
let code = vector(256)
let vctrl = code*0
let vdac = code*0
let low_end = code*0
let high_end = code*0
let supply = code*0
let tail_vsd = code*0
let index = 0

while index lt 256
  let bit = index - 2*floor(index/2)
  let drive = bit*logic
  alter vb0 dc = $&drive
  let bit = floor(index/2) - 2*floor(index/4)
  let drive = bit*logic
  alter vb1 dc = $&drive
  let bit = floor(index/4) - 2*floor(index/8)
  let drive = bit*logic
  alter vb2 dc = $&drive
  let bit = floor(index/8) - 2*floor(index/16)
  let drive = bit*logic
  alter vb3 dc = $&drive
  let bit = floor(index/16) - 2*floor(index/32)
  let drive = bit*logic
  alter vb4 dc = $&drive
  let bit = floor(index/32) - 2*floor(index/64)
  let drive = bit*logic
  alter vb5 dc = $&drive
  let bit = floor(index/64) - 2*floor(index/128)
  let drive = bit*logic
  alter vb6 dc = $&drive
  let bit = floor(index/128)
  let drive = bit*logic
  alter vb7 dc = $&drive
  op
  set point = $curplot
  let point_vctrl = v(vctrl)
  let point_vdac = v(vdac)
  let point_low = v(xdac.low_end)
  let point_high = v(xdac.high_end)
  let point_supply = v(vdda)
  let point_vsd = v(vdda) - v(xbuf.tail)

  setplot $results
  let vctrl[index] = {$point}.point_vctrl
  let vdac[index] = {$point}.point_vdac
  let low_end[index] = {$point}.point_low
  let high_end[index] = {$point}.point_high
  let supply[index] = {$point}.point_supply
  let tail_vsd[index] = {$point}.point_vsd
  destroy $point
  let index = index + 1
end

setscale code
wrdata fine_dac_codes.txt vctrl vdac low_end high_end supply tail_vsd
.endc
.end
