* UMBAR driver gain at 6.75 GHz in high gain
.include ../spice/umbar.sp
.include ground.sp

* SUPPLY AND RANGE
Vsupply supply 0 {vdd}
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Vrange drive 0 {vdd}
Rrange drive range 1k
Vattenuate attenuate_drive 0 0
Rattenuate attenuate_drive attenuate 1k

* PORTS
Vsource emf 0 dc 0 ac 1
Rsource emf rf_in 50
Cpad rf_in 0 100f
Xdut rf_in rf_out range attenuate vdd vss vss_gain vss_driver umbar
Cload rf_out 0 100f
Rload rf_out 0 50

.control
ac lin 1 6.75e9 6.75e9
let gain_db = db(mag(v(rf_out))/mag(v(xdut.gain_out)))
print gain_db
.endc
.end
