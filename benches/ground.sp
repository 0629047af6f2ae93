* BOARD GROUND
* Every ground pin reaches the board ground (node 0) through its own bond wire.
* Ports and supply return to node 0 directly.
.param ground_inductance=0.1n
.subckt board_ground pin
Lbond pin bond {ground_inductance}
Rbond bond 0 0.1
.ends board_ground
