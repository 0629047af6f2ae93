* UMBAR saturation margins of the RF devices, high gain
.include ../spice/umbar.sp
.include ground.sp

* SUPPLY AND RANGE
Vsupply supply 0 {vdd}
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Vrange drive 0 {vdd}
Rrange drive range 1k

* PORTS
Rsource rf_in 0 50
Cpad rf_in 0 100f
Xdut rf_in rf_out range vdd vss vss_gain vss_driver umbar
Cload rf_out 0 100f
Rload rf_out 0 50

.control
op
* Margin is Vds over the model's saturation voltage, in mV, for one cell of each device.
let m1_margin_mv = 1000*(@n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos[vdss])
let m2_margin_mv = 1000*(@n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vdss])
let m3_margin_mv = 1000*(@n.xdut.xcore.xgain.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgain.xm3a.nsg13_lv_nmos[vdss])
let cascode_margin_mv = 1000*(@n.xdut.xcore.xgain.xload1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgain.xload1.nsg13_lv_nmos[vdss])
let m6_margin_mv = 1000*(@n.xdut.xcore.xdriver.xm6a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xdriver.xm6a.nsg13_lv_nmos[vdss])
let m2_vds_mv = 1000*@n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vds]
let m2_vdsat_mv = 1000*@n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vdss]
let supply_ma = -1000*i(Vsupply)
print m1_margin_mv m2_margin_mv m3_margin_mv cascode_margin_mv m6_margin_mv m2_vds_mv m2_vdsat_mv supply_ma
.endc
.end
