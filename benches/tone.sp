* UMBAR 6.75 GHz tone from power-up, range toggled twice
.include ../spice/umbar.sp
.include ground.sp

.param amplitude=1m

* SUPPLY AND RANGE
Vsupply supply 0 PWL(0 0 1u {vdd})
Lbond supply bond 1n
Rbond bond vdd 0.5
Vrange drive 0 PWL(0 0 1u {vdd} 2.05u {vdd} 2.0501u 0 2.10u 0 2.1001u {vdd})
Rrange drive range 1k

* PORTS
Vsource source 0 SIN(0 {amplitude} 6.75G 2u)
Rsource source rf_in 50
Cpad rf_in 0 100f
Xdut rf_in rf_out range vdd vss vss_gain vss_driver umbar
Xground vss board_ground
Xground_gain vss_gain board_ground
Xground_driver vss_driver board_ground
Cload rf_out 0 100f
Rload rf_out 0 50

* TIME POINTS
* ngspice applies tmax to the whole run, so these edges set 5 ps steps while the tone runs and leave the start-up coarse.
Vtick tick 0 PULSE(0 1 1.99u 5p 5p 5p 20p)
Rtick tick 0 1k

.control
set wr_singlescale
set wr_vecnames
save source rf_out drive
tran 1n 2.15u 1.99u
let source_volts = v(source)
let output = v(rf_out)
let range_drive = v(drive)
wrdata tone.dat source_volts output range_drive
.endc
.end
