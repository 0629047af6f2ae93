* UMBAR noise figure in the three ranges
.include ../spice/umbar.sp
.include ground.sp

.param high_gain=1 attenuating=0

* SUPPLY AND RANGE
Vsupply supply 0 {vdd}
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Vrange drive 0 {high_gain*vdd}
Rrange drive range 1k
Vattenuate attenuate_drive 0 {attenuating*vdd}
Rattenuate attenuate_drive attenuate 1k

* PORTS
* Both port resistors are silent: the source's noise is added back at 290 K by the post.
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50 noisy=0
Cpad rf_in 0 100f
Xdut rf_in rf_out range attenuate vdd vss vss_gain vss_driver umbar
Cload rf_out 0 100f
Rload rf_out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(rf_out) Vsource lin 31 6e9 7.5e9
setplot noise1
wrdata noise_high.dat onoise_spectrum inoise_spectrum

alterparam high_gain=0
reset
noise v(rf_out) Vsource lin 31 6e9 7.5e9
setplot noise3
wrdata noise_low.dat onoise_spectrum inoise_spectrum

* Attenuating with the range pin high, so the decode must override it
alterparam high_gain=1
alterparam attenuating=1
reset
noise v(rf_out) Vsource lin 31 6e9 7.5e9
setplot noise5
wrdata noise_attenuate.dat onoise_spectrum inoise_spectrum
.endc
.end
