* UMBAR gain stage compression between its chain impedances
.include ../spice/umbar.sp
.include ground.sp
.include blocks.sp
.include linearity_staircase.sp

* The source and the load are those that the block sees in the chain at
* 6.75 GHz, each a resistor with a series L or C. umbar/linearity.py sets the
* unused element of each to 0 H or 1 nF, which is a short at the tone.
.param source_ohms=50 source_henries=0 source_farads=1n
.param load_ohms=50 load_henries=0 load_farads=1n
.param high_gain=1 attenuating=0
.param single_start=2n

* SUPPLY AND RANGE
Vsupply supply 0 {vdd}
Vrange drive 0 {high_gain*vdd}
Rrange drive range 1k
Vattenuate attenuate_drive 0 {attenuating*vdd}
Rattenuate attenuate_drive attenuate 1k

* SOURCE
* Behind a series C the input floats at DC, and ngspice's operating point then
* goes wrong, so a 1 Gohm resistor holds it.
Bsource source 0 V=v(single)*sin(6.283185307*6.75e9*time)
Rsource source source_r {source_ohms}
Lsource source_r source_l {source_henries}
Csource source_l in {source_farads}
Rhold in 0 1G

Xblock in out range attenuate supply block_gain

* LOAD
* An ideal bias tee keeps the load off the biased output node.
Cbias_tee out tee 1u
Rhold_load tee 0 1G
Lload tee load_l {load_henries}
Cload_series load_l across {load_farads}
Rload across 0 {load_ohms}

.control
set wr_singlescale
set wr_vecnames
save source across single i(Vsupply)
* Trapezoidal integration and 5 ps steps, as in the chain's linearity bench
option method=trap
tran 1n 80n 0 5p
let source_volts = v(source)
let output = v(across)
let single_volts = v(single)
let supply_current = -i(Vsupply)
wrdata linearity.dat source_volts output single_volts supply_current
.endc
.end
