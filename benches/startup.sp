* UMBAR bias start-up and supply power, high gain
.include ../spice/umbar.sp
.include ground.sp

* SUPPLY AND RANGE
* The range pin follows the supply, as a CMOS level from the same rail would.
Vsupply supply 0 PWL(0 0 10u {vdd})
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Vrange drive 0 PWL(0 0 10u {vdd})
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
set wr_singlescale
set wr_vecnames
save supply i(Vsupply) l.xdut.xcoils.xpeak_input.xcoil.lpeak#branch l.xpackage.lvss_gain#branch l.xpackage.lvss_driver#branch
tran 10n 40u
let supply_current = -i(Vsupply)
let supply_volts = v(supply)
* STAGE CURRENTS
* The input stage draws through Lp1. The gain stage and the driver return
* through their own ground bonds, and the bias block is the remainder.
let input_current = l.xdut.xcoils.xpeak_input.xcoil.lpeak#branch
let gain_current = l.xpackage.lvss_gain#branch
let driver_current = l.xpackage.lvss_driver#branch
wrdata startup.dat supply_current supply_volts input_current gain_current driver_current
.endc
.end
