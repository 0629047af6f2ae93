* Matched pad of loss 2 between two 50 ohm ports
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
R1 in mid 8.5786
R2 mid 0 141.421
R3 mid out 8.5786
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
sp lin 7 6e9 7.5e9
wrdata attenuator.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
