* UMBAR S-parameters in the three ranges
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
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Cpad rf_in 0 100f
Xdut rf_in rf_out range attenuate vdd vss vss_gain vss_driver umbar
Cload rf_out 0 100f
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* Dense below 2 GHz, where the supply resonance sits, across the WLAN band
* under ours, and across the band
sp lin 151 0.5e9 2e9
wrdata sp_high_low.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 15 5.15e9 5.85e9
wrdata sp_high_wlan.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 61 6e9 7.5e9
wrdata sp_high_band.dat S_1_1 S_2_1 S_1_2 S_2_2
sp dec 100 0.5e9 20e9
wrdata sp_high_wide.dat S_1_1 S_2_1 S_1_2 S_2_2

alterparam high_gain=0
reset
sp lin 151 0.5e9 2e9
wrdata sp_low_low.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 15 5.15e9 5.85e9
wrdata sp_low_wlan.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 61 6e9 7.5e9
wrdata sp_low_band.dat S_1_1 S_2_1 S_1_2 S_2_2
sp dec 100 0.5e9 20e9
wrdata sp_low_wide.dat S_1_1 S_2_1 S_1_2 S_2_2

* Attenuating with the range pin high, so the decode must override it
alterparam high_gain=1
alterparam attenuating=1
reset
sp lin 151 0.5e9 2e9
wrdata sp_attenuate_low.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 61 6e9 7.5e9
wrdata sp_attenuate_band.dat S_1_1 S_2_1 S_1_2 S_2_2
sp dec 100 0.5e9 20e9
wrdata sp_attenuate_wide.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
