* UMBAR 6.75 GHz tone from power-up, through every change between the three ranges
.include ../spice/umbar.sp
.include ground.sp

.param amplitude=1m

* SUPPLY AND RANGE PINS
* The tone is steady 2 ns after it starts, so high gain lasts 25 ns of tone.
* Then each range holds 40 ns: low, attenuating, high (both pins at once),
* attenuating, low (both pins at once), high. Every ordered pair of ranges is
* crossed once.
Vsupply supply 0 PWL(0 0 1u {vdd})
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Vrange drive 0 PWL(0 0 1u {vdd} 2.005u {vdd} 2.0051u 0 2.085u 0 2.0851u {vdd} 2.165u {vdd} 2.1651u 0 2.205u 0 2.2051u {vdd})
Rrange drive range 1k
Vattenuate attenuate_drive 0 PWL(0 0 2.045u 0 2.0451u {vdd} 2.085u {vdd} 2.0851u 0 2.125u 0 2.1251u {vdd} 2.165u {vdd} 2.1651u 0)
Rattenuate attenuate_drive attenuate 1k

* PORTS
Vsource source 0 SIN(0 {amplitude} 6.75G 1.98u)
Rsource source rf_in 50
Cpad rf_in 0 100f
Xdut rf_in rf_out range attenuate vdd vss vss_gain vss_driver umbar
Cload rf_out 0 100f
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
save source rf_out drive attenuate_drive
* Trapezoidal integration for the tone only. Gear damps a 6.75 GHz tone at the
* steps that its own control takes (0.6 dB low on the extraction at tt), and
* steps forced small enough for gear made the run three times longer.
option method=trap
tran 1n 2.245u 1.98u
let source_volts = v(source)
let output = v(rf_out)
let range_drive = v(drive)
let attenuate_drive = v(attenuate_drive)
wrdata tone.dat source_volts output range_drive attenuate_drive
.endc
.end
