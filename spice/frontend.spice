* switched-capacitor C/V front end with correlated double sampling
.subckt frontend sense outp outn vctrl coarse3 coarse2 coarse1 coarse0 vcm_fe iref
+ p1 p1b p1e p1eb p2 p2b vdda vssa
xnet sense sum_p sum_n ota_inp ota_inn outp outn vctrl vcm_fe p1 p1b p1e p1eb p2 p2b vdda vssa cv_net
xbank coarse3 coarse2 coarse1 coarse0 sum_p vcm_fe p1b p2 vdda vssa cc_bank

* autozero opens with the summing-node reset, ahead of the bottom plates
xota ota_inp ota_inn outp outn vcm_fe iref p1e p1eb p1 p1b p2 p2b vdda vssa ota
.ends frontend
