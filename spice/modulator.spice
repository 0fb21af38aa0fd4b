* second-order one-bit modulator
.subckt modulator inp inn bit bitb int_rst vcm_mod iref1 iref2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vssa

* first integrator samples the front end in phase 2
xint1 inp inn a1p a1n o1p o1n bit bitb int_rst vcm_mod p2 p2b p2e p2eb p1 p1b vdda vssa int_net
xota1 a1p a1n o1p o1n vcm_mod iref1 vssa vdda p1 p1b p2 p2b vdda vssa ota

* second integrator samples the first in phase 1
xint2 o1p o1n a2p a2n o2p o2n bit bitb int_rst vcm_mod p1 p1b p1e p1eb p2 p2b vdda vssa int_net2
xota2 a2p a2n o2p o2n vcm_mod iref2 vssa vdda p1 p1b p2 p2b vdda vssa ota

* strobed as phase 2 ends
xcmp o2p o2n p1 bit bitb vdda vssa cmp
.ends modulator
