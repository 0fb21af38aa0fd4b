coarse-lock waveforms for the datasheet plot
.control
load coarse_lock.raw
let fe = v(xdut.fe_p) - v(xdut.fe_n)
let o1 = v(xdut.xmod.o1p) - v(xdut.xmod.o1n)
let o2 = v(xdut.xmod.o2p) - v(xdut.xmod.o2n)
let bit = v(bit)
let reset = v(int_rst)
let lock = v(coarse_lock)
let code = 8*(v(coarse3) gt 0.6) + 4*(v(coarse2) gt 0.6) + 2*(v(coarse1) gt 0.6) + (v(coarse0) gt 0.6)
let vctrl = v(xdut.vctrl)
set wr_singlescale
set wr_vecnames
wrdata coarse_lock_tt.txt fe o1 o2 bit reset lock code vctrl
.endc
.end
