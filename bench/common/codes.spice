* static coarse and fine codes, driven through logic buffers on vddd
.subckt code_source coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vddd vssd
+ params: coarse=0 fine=0 vlogic=1.2
vc3 c3 vssd {vlogic*(floor(coarse/8) - 2*floor(coarse/16))}
vc2 c2 vssd {vlogic*(floor(coarse/4) - 2*floor(coarse/8))}
vc1 c1 vssd {vlogic*(floor(coarse/2) - 2*floor(coarse/4))}
vc0 c0 vssd {vlogic*(coarse - 2*floor(coarse/2))}
xc3 coarse3 c3 vddd vssd sg13g2_buf_1
xc2 coarse2 c2 vddd vssd sg13g2_buf_1
xc1 coarse1 c1 vddd vssd sg13g2_buf_1
xc0 coarse0 c0 vddd vssd sg13g2_buf_1
vf7 f7 vssd {vlogic*(floor(fine/128) - 2*floor(fine/256))}
vf6 f6 vssd {vlogic*(floor(fine/64) - 2*floor(fine/128))}
vf5 f5 vssd {vlogic*(floor(fine/32) - 2*floor(fine/64))}
vf4 f4 vssd {vlogic*(floor(fine/16) - 2*floor(fine/32))}
vf3 f3 vssd {vlogic*(floor(fine/8) - 2*floor(fine/16))}
vf2 f2 vssd {vlogic*(floor(fine/4) - 2*floor(fine/8))}
vf1 f1 vssd {vlogic*(floor(fine/2) - 2*floor(fine/4))}
vf0 f0 vssd {vlogic*(fine - 2*floor(fine/2))}
xf7 fine7 f7 vddd vssd sg13g2_buf_1
xf6 fine6 f6 vddd vssd sg13g2_buf_1
xf5 fine5 f5 vddd vssd sg13g2_buf_1
xf4 fine4 f4 vddd vssd sg13g2_buf_1
xf3 fine3 f3 vddd vssd sg13g2_buf_1
xf2 fine2 f2 vddd vssd sg13g2_buf_1
xf1 fine1 f1 vddd vssd sg13g2_buf_1
xf0 fine0 f0 vddd vssd sg13g2_buf_1
.ends code_source
