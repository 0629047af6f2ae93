* UMBAR 6.75 GHz tone from power-up, through a change between every pair of ranges
.include ../spice/umbar.sp
.include ground.sp

.param amplitude=1m

* SUPPLY AND RANGE PINS
* The tone is steady 2 ns after it starts, so high gain lasts 25 ns of tone.
* Then each range holds 45 ns: attenuating (attenuate rises), low (both pins
* fall at once), high (range rises). Every pair of ranges is changed once, and
* the steering bench runs all six directions without a tone. Leaving high gain
* settles slowest: in 40 ns windows it still moved 0.12 dB at slow_cold.
Vsupply supply 0 PWL(0 0 1u {vdd})
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Vrange drive 0 PWL(0 0 1u {vdd} 2.05u {vdd} 2.0501u 0 2.095u 0 2.0951u {vdd})
Rrange drive range 1k
Vattenuate attenuate_drive 0 PWL(0 0 2.005u 0 2.0051u {vdd} 2.05u {vdd} 2.0501u 0)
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
tran 1n 2.14u 1.98u
let source_volts = v(source)
let output = v(rf_out)
let range_drive = v(drive)
let attenuate_drive = v(attenuate_drive)
wrdata tone.dat source_volts output range_drive attenuate_drive
.endc
.end
