* UMBAR input compression and two-tone intermodulation from the operating point
.include ../spice/umbar.sp
.include ground.sp
.include linearity_staircase.sp

* The bias has a static start-up, so the transient starts from the operating
* point. The first 2 ns carry no tone and give the idle supply current.
.param high_gain=1 attenuating=0 source_ohms=50
.param pair_first=-50 pair_stride=6
.param lead=2n pair_hold=14n
.param single_start={lead+2*pair_hold}

* SUPPLY AND RANGE
Vsupply supply 0 {vdd}
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Vrange drive 0 {high_gain*vdd}
Rrange drive range 1k
Vattenuate attenuate_drive 0 {attenuating*vdd}
Rattenuate attenuate_drive attenuate 1k

* TWO TONES
* 6.70 and 6.80 GHz at two levels, each tone's available power in dBm, ahead
* of the staircase. Every product falls on 100 MHz, so a 10 ns window holds
* whole periods of each.
Vpair pair 0 PWL(0 0 {lead} 0 {lead+rise} {volts(pair_first)} {lead+pair_hold} {volts(pair_first)}
+ {lead+pair_hold+rise} {volts(pair_first+pair_stride)} {lead+2*pair_hold} {volts(pair_first+pair_stride)}
+ {lead+2*pair_hold+rise} 0)

* PORTS
* The tones are sines times their envelopes in a B source, since a SIN source
* cannot step its amplitude.
Bsource source 0 V=v(single)*sin(6.283185307*6.75e9*time)
+ + v(pair)*(sin(6.283185307*6.7e9*time) + sin(6.283185307*6.8e9*time))
Rsource source rf_in {source_ohms}
Cpad rf_in 0 100f
Xdut rf_in rf_out range attenuate vdd vss vss_gain vss_driver umbar
Cload rf_out 0 100f
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
save source rf_out single pair i(Vsupply)
* Trapezoidal integration for the tones, as in the tone bench. Steps are held
* to 5 ps, because the B source sets none of its own, and with the steps that
* ngspice chose (up to 11 ps) the P1dB at tt came out 0.5 dB higher. Steps of
* 2.5 ps moved the P1dB and the IIP3 at tt by a further 0.07 dB down and took
* about half again as long.
option method=trap
tran 1n 108n 0 5p
let source_volts = v(source)
let output = v(rf_out)
let single_volts = v(single)
let pair_volts = v(pair)
let supply_current = -i(Vsupply)
wrdata linearity.dat source_volts output single_volts pair_volts supply_current
.endc
.end
