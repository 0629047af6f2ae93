* UMBAR bias start-up and supply power, high gain
.include ../spice/umbar.sp
.include ground.sp

* SUPPLY AND RANGE
* The range pin follows the supply, as a CMOS level from the same rail would.
Vsupply supply 0 PWL(0 0 10u {vdd})
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Vrange drive 0 PWL(0 0 10u {vdd})
Rrange drive range 1k

* PORTS
Rsource rf_in 0 50
Cpad rf_in 0 100f
Xdut rf_in rf_out range vdd vss vss_gain vss_driver umbar
Cload rf_out 0 100f
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
save supply i(Vsupply)
tran 10n 40u
let supply_current = -i(Vsupply)
let supply_volts = v(supply)
wrdata startup.dat supply_current supply_volts
.endc
.end
