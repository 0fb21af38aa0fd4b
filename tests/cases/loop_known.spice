known loop: transconductor with output resistance driving an RC feedback network
g1 drive 0 in 0 1m
ro drive 0 10meg
co drive 0 1p
vinj out drive dc 0 ac 0
iinj 0 out dc 0 ac 0
rf out in 100k
cin in 0 2p
.control
set wr_singlescale
set wr_vecnames
alter @vinj[acmag] = 1
ac dec 50 1k 1g
let vo_re = real(v(drive))
let vo_im = imag(v(drive))
let vf_re = real(v(out))
let vf_im = imag(v(out))
let va_re = real(v(in))
let va_im = imag(v(in))
wrdata loop_voltage.txt vo_re vo_im vf_re vf_im va_re va_im
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 1g
let is = i(vinj)
let if = 1 - is
let is_re = real(is)
let is_im = imag(is)
let if_re = real(if)
let if_im = imag(if)
wrdata loop_current.txt is_re is_im if_re if_im
.endc
.end
