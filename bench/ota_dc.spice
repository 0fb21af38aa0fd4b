* ota_dc: incremental dc gain and output swing of the ota, cmfb clocked
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
* rshunt gives the floating cmfb and input nodes a dc path for the operating point
.option method=gear reltol=1e-4 rshunt=1e12

* supplies, references and bias
vdda vdda 0 {vdd}
ibias vdda ibias 10u
xbias ibias iref_fe iref_int1 iref_int2 iref_buf vdda 0 bias
xvcm vdda 0 vcm_fe vcm_mod vcm_ref

* the sibling references end in the diodes that their own blocks hold
xdint1 iref_int1 iref_int1 0 0 sg13_lv_nmos w=64u l=2u ng=16 m=1
xdint2 iref_int2 iref_int2 0 0 sg13_lv_nmos w=64u l=2u ng=16 m=1
xdbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=16u l=2u ng=4 m=1

.include common/ota_steps.spice
.end
