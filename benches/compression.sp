* UMBAR compression of the attenuating range at 6.75 GHz
.include ../spice/umbar.sp
.include ground.sp

* SUPPLY AND RANGE PINS
* Both pins high, so the decode must pick the attenuating range over range.
Vsupply supply 0 {vdd}
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Vrange drive 0 {vdd}
Rrange drive range 1k
Vattenuate attenuate_drive 0 {vdd}
Rattenuate attenuate_drive attenuate 1k

* SOURCE
* Peak EMF for an available power P from 50 ohm is sqrt(8 * 50 * P): 20 mV at
* -30 dBm, then 200 mV at -10 dBm, 8 ns each after 2 ns without a tone.
Vlevel level 0 PWL(0 0 2n 0 2.01n 0.02 10n 0.02 10.01n 0.2 18.5n 0.2)
Bsource source 0 V=v(level)*sin(6.283185307*6.75e9*time)
Rsource source rf_in 50
Cpad rf_in 0 100f
Xdut rf_in rf_out range attenuate vdd vss vss_gain vss_driver umbar
Cload rf_out 0 100f
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
save source rf_out
* Trapezoidal integration and 5 ps steps, as in the linearity benches
option method=trap
tran 1p 18.5n 0 5p
let source_volts = v(source)
let output = v(rf_out)
wrdata compression.dat source_volts output
.endc
.end
