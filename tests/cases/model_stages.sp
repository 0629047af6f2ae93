* Two-ports with known answers for the model, at 6.75 GHz and 290 K
.temp 16.85

* LOSSLESS MATCH
* L-section from 50 to 12.5 ohm: Q = sqrt(3)
.subckt lossless_match in out
Cshunt in 0 816.784f
Lseries in out 510.490p
.ends lossless_match

* TRANSCONDUCTANCE STAGE
* 12.5 ohm input, 0.2 S into 50 ohm; only Rin is noisy
.subckt transconductor in out
Rin in 0 12.5
Gm 0 out in 0 0.2
Rout out 0 50 noisy=0
.ends transconductor

* ATTENUATOR
* Matched pad of loss 2
.subckt attenuator in out
R1 in mid 8.5786
R2 mid 0 141.421
R3 mid out 8.5786
.ends attenuator

* RC STAGE
* A shunt input capacitance and a series resistor, so a stage loads the one ahead
.subckt rc_stage in out capacitance=0.8p ohms=60
Cin in 0 {capacitance}
Rseries in out {ohms}
.ends rc_stage
