* UMBAR gain stage step between ranges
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
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Cpad rf_in 0 100f
Xdut rf_in rf_out range attenuate vdd vss vss_gain vss_driver umbar
Cload rf_out 0 100f
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
ac lin 1 6.75e9 6.75e9
let high_db = db(v(xdut.gain_out)/v(xdut.load))
alterparam vrange=0
reset
ac lin 1 6.75e9 6.75e9
let low_db = db(v(xdut.gain_out)/v(xdut.load))
let high_db = ac1.high_db
let step_db = high_db - low_db
print high_db low_db step_db
.endc
.end
