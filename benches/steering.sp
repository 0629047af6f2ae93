* UMBAR cascode node and gain_out through every change between the three ranges
.include ../spice/umbar.sp
.include ground.sp

* SUPPLY AND RANGE PINS
* From the operating point, 30 ns a range: high, low, attenuating, high (both
* pins at once), attenuating, low (both pins at once), high, which crosses every
* ordered pair of ranges.
Vsupply supply 0 {vdd}
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Vrange drive 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 65n 0 65.1n {vdd} 125n {vdd} 125.1n 0 155n 0 155.1n {vdd})
Rrange drive range 1k
Vattenuate attenuate_drive 0 PWL(0 0 35n 0 35.1n {vdd} 65n {vdd} 65.1n 0 95n 0 95.1n {vdd} 125n {vdd} 125.1n 0)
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
save drive attenuate_drive xdut.xcore.xgain.cascode xdut.gain_out
tran 0.05n 185n
let range_drive = v(drive)
let attenuate_drive = v(attenuate_drive)
let cascode = v(xdut.xcore.xgain.cascode)
let gain_out = v(xdut.gain_out)
wrdata steering.dat range_drive attenuate_drive cascode gain_out
.endc
.end
