* Tanh compressor between matched 50 ohm ports, through the linearity staircase
.include {staircase}

.param source_ohms=50 single_start=2n
.param reference=-40 first=-26 stride=2

Bsource source 0 V=v(single)*sin(6.283185307*6.75e9*time)
Rsource source in {source_ohms}
Rin in 0 50
Bout out 0 V=0.1*tanh(v(in)/0.1)
Rload out 0 50
Vsupply supply 0 1
Rsupply supply 0 50

.control
set wr_singlescale
set wr_vecnames
option method=trap
tran 1n 80n 0 5p
let source_volts = v(source)
let output = v(out)
let single_volts = v(single)
let supply_current = -i(Vsupply)
wrdata linearity.dat source_volts output single_volts supply_current
.endc
.end
