SNAQ drain current against gate voltage at {corner}
* One LV device of each type in saturation, both gates driven from VG. The PMOS gate
* sits at VDD less VG, so the sweep gives |Vgs| from 0 to VDD for both. The device
* parameters are those of the kit's inv_1 instance lines.
.lib cornerMOSlv.lib {process}
.temp {temperature}
VDD vdd 0 {vdd}
VG g 0 0
EGP gp 0 vdd g 1
VDN dn 0 {vdd}
XN dn g 0 0 sg13_lv_nmos {nmos_parameters}
VSP sp 0 {vdd}
XP 0 gp sp sp sg13_lv_pmos {pmos_parameters}
.dc VG 0 {vdd} 5m
.end
