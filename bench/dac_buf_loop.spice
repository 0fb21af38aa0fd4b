dac_buf_loop: buffer loop gain with C_A at fine codes 0 and 255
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

* code drivers, all bits from one source
vcode code 0 0
xd7 fine7 code vddd vssa sg13g2_buf_1
xd6 fine6 code vddd vssa sg13g2_buf_1
xd5 fine5 code vddd vssa sg13g2_buf_1
xd4 fine4 code vddd vssa sg13g2_buf_1
xd3 fine3 code vddd vssa sg13g2_buf_1
xd2 fine2 code vddd vssa sg13g2_buf_1
xd1 fine1 code vddd vssa sg13g2_buf_1
xd0 fine0 code vddd vssa sg13g2_buf_1

* dac, buffer and C_A, with the loop opened between out and inn
xdac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdac vdda vssa fdac
xbuf vdac inn vctrl iref_buf vdda vssa dac_buf
xca vctrl vssa cap_cmim w=25.8e-6 l=25.8e-6 m=1
vinj inn vctrl dc 0 ac 0
iinj 0 inn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl) v(inn) v(vdac) v(vdda) v(vddd) i(vinj)

op
let logic = v(vddd)
set logic = "$&logic"

foreach code 0 255
  if $code = 0
    alter vcode dc = 0
  else
    alter vcode dc = $logic
  end

* a failed op falls back silently to a transient one, so the tables are written only
* when the buffer follows the dac, and a missing table fails the figure
  op
  let follows = abs(v(vctrl) - v(vdac)) lt 5m and v(vdac) gt 0.1*v(vdda) and v(vdac) lt 0.5*v(vdda)
  if follows
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 20 1k 1g
    let vo_re = real(v(vctrl))
    let vo_im = imag(v(vctrl))
    let vf_re = real(v(inn))
    let vf_im = imag(v(inn))
    let va_re = real(v(vdac) - v(inn))
    let va_im = imag(v(vdac) - v(inn))
    wrdata code{$code}_voltage.txt vo_re vo_im vf_re vf_im va_re va_im

    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 20 1k 1g
    let is = i(vinj)
    let if = 1 - is
    let is_re = real(is)
    let is_im = imag(is)
    let if_re = real(if)
    let if_im = imag(if)
    wrdata code{$code}_current.txt is_re is_im if_re if_im
  else
    echo "dac_buf_loop: code $code, the buffer does not follow the dac, no tables written"
  end
end
.endc
.end
