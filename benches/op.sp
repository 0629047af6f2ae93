* UMBAR saturation margins of the RF devices in both ranges
.include ../spice/umbar.sp
.include ground.sp

.param vrange={vdd}

* SUPPLY AND RANGE
Vsupply supply 0 {vdd}
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Vrange drive 0 {vrange}
Rrange drive range 1k
Vattenuate attenuate_drive 0 0
Rattenuate attenuate_drive attenuate 1k

* PORTS
Rsource rf_in 0 50
Cpad rf_in 0 100f
Xdut rf_in rf_out range attenuate vdd vss vss_gain vss_driver umbar
Cload rf_out 0 100f
Rload rf_out 0 50

.control
op
* Margin is Vds over the model's saturation voltage, in mV, for one cell of each device.
let m1_margin_mv_high = 1000*(@n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos[vdss])
let m2_margin_mv_high = 1000*(@n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vdss])
let m3_margin_mv_high = 1000*(@n.xdut.xcore.xgain.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgain.xm3a.nsg13_lv_nmos[vdss])
let cascode_margin_mv_high = 1000*(@n.xdut.xcore.xgain.xload1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgain.xload1.nsg13_lv_nmos[vdss])
let m6_margin_mv_high = 1000*(@n.xdut.xcore.xdriver.xm6a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xdriver.xm6a.nsg13_lv_nmos[vdss])
let m2_vds_mv_high = 1000*@n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vds]
let m2_vdsat_mv_high = 1000*@n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vdss]
let supply_ma_high = -1000*i(Vsupply)
print m1_margin_mv_high m2_margin_mv_high m3_margin_mv_high cascode_margin_mv_high m6_margin_mv_high m2_vds_mv_high m2_vdsat_mv_high supply_ma_high

alterparam vrange=0
reset
op
let m1_margin_mv_low = 1000*(@n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos[vdss])
let m2_margin_mv_low = 1000*(@n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vdss])
let m3_margin_mv_low = 1000*(@n.xdut.xcore.xgain.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgain.xm3a.nsg13_lv_nmos[vdss])
let cascode_margin_mv_low = 1000*(@n.xdut.xcore.xgain.xload1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgain.xload1.nsg13_lv_nmos[vdss])
let m6_margin_mv_low = 1000*(@n.xdut.xcore.xdriver.xm6a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xdriver.xm6a.nsg13_lv_nmos[vdss])
let m2_vds_mv_low = 1000*@n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vds]
let m2_vdsat_mv_low = 1000*@n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[vdss]
let dump_margin_mv_low = 1000*(@n.xdut.xcore.xgain.xdump2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgain.xdump2.nsg13_lv_nmos[vdss])
let supply_ma_low = -1000*i(Vsupply)
print m1_margin_mv_low m2_margin_mv_low m3_margin_mv_low cascode_margin_mv_low dump_margin_mv_low m6_margin_mv_low m2_vds_mv_low m2_vdsat_mv_low supply_ma_low
.endc
.end
