* ota_core_dc: incremental dc gain and output swing of the drawn ota alone, cmfb clocked
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
* rshunt gives the floating cmfb and input nodes a dc path for the operating point
.option method=gear reltol=1e-4 rshunt=1e12

* supply and the two references that the bias and vcm_ref cells deliver:
* 20 uA into the ota's own diode and half the supply
vdda vdda 0 {vdd}
iref vdda iref_fe 20u
vvcm vcm_fe 0 {vdd/2}

.include common/ota_steps.spice
.end
