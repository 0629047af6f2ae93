* PACKAGE
* Every ground and supply bond of the pad plan, each its own wire from the pad
* to the board with 0.1 ohm. Every bond is written from its pad to the board,
* so a positive bond_coupling is that of two parallel wires. Neighbours in the
* pad plan (doc/architecture.md) are coupled: the second vss pad with the first
* vdd pad, and the two vdd pads. vss_gain sits beside the range pad and
* vss_driver alone on the next edge, so neither has a ground or supply bond
* beside it. The rf_in and range bonds are not modelled (rf_in's belongs to the
* source, range is static), rf_out goes to the mixer on the same die, and the
* ports return to the board ground directly.
.param ground_inductance=0.1n supply_inductance=1n bond_coupling=0

.subckt umbar_package supply vdd vss vss_gain vss_driver
Lvss_1 vss vss_1 {ground_inductance}
Rvss_1 vss_1 0 0.1
Lvss_2 vss vss_2 {ground_inductance}
Rvss_2 vss_2 0 0.1
Lvdd_1 vdd vdd_1 {supply_inductance}
Rvdd_1 vdd_1 board 0.1
Lvdd_2 vdd vdd_2 {supply_inductance}
Rvdd_2 vdd_2 board 0.1
Lvss_gain vss_gain vss_gain_1 {ground_inductance}
Rvss_gain vss_gain_1 0 0.1
Lvss_driver vss_driver vss_driver_1 {ground_inductance}
Rvss_driver vss_driver_1 0 0.1
Kvss_vdd Lvss_2 Lvdd_1 {bond_coupling}
Kvdd Lvdd_1 Lvdd_2 {bond_coupling}

* Board trace and regulator, so that a single supply bond would see 0.5 ohm
Rboard supply board 0.4
.ends umbar_package
