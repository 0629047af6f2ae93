.subckt umbar_gain in out range attenuate bias vdd vss vss_gain

* INPUT COUPLING AND GATE FEED
* The coupling MIM is two 22.5u units. Its bottom plate carries about 2 % of its
* value to the substrate, and halving it from 3 pF gave 0.6 dB at slow_cold on
* the extraction.
Xcouple_1 in gate cap_cmim w=22.5u l=22.5u        ; 1.5 pF in all against 0.16 pF of M3
Xcouple_2 in gate cap_cmim w=22.5u l=22.5u
Xfeed bias gate vss rppd w=1u l=10u b=0           ; 2.7 kohm, corner near 40 MHz with the coupling MIM

* TRANSCONDUCTOR
* M3 is 96u in six RF cells at 4.90 mA (51 uA/um). The kit's RF model puts a fixed
* 40 ohm in series with the gate of every instance whatever its finger count, and
* one large cell loses 1 dB at 7.5 GHz to it. Every finger is 4u like the replica's
* fingers, so the bias copies the density exactly. Its gate capacitance loads the
* input stage's output. On the extraction at slow_cold 96u gave 0.5 dB more than
* 128u at 4 mA, and about 5 mA with R_L lowered to match gave 1.6 dB more.
Xm3a cascode gate vss_gain vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm3b cascode gate vss_gain vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm3c cascode gate vss_gain vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm3d cascode gate vss_gain vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm3e cascode gate vss_gain vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm3f cascode gate vss_gain vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1

* CASCODE SLOTS
* Slot 1 stays on the load side in every range. Slots 2 to 4 go to the load in
* the high range and to the dump node in the other two.
* 24u a device left M3 100 mV over saturation at slow_cold in the block bench, for
* 0.16 dB of gain. Slot 1 is 24u, which sets the ideal step to 12.0 dB. With 20u
* and the parallel load the step was 13.6 dB on the schematic. Xdump1 is always
* off and keeps its 16u.
Xload1 out fixed cascode vss sg13_lv_nmos w=24u l=0.13u ng=6
Xdump1 dump vss cascode vss sg13_lv_nmos w=16u l=0.13u ng=4
Xload2 out high cascode vss sg13_lv_nmos w=24u l=0.13u ng=6
Xdump2 dump low cascode vss sg13_lv_nmos w=24u l=0.13u ng=6
Xload3 out high cascode vss sg13_lv_nmos w=24u l=0.13u ng=6
Xdump3 dump low cascode vss sg13_lv_nmos w=24u l=0.13u ng=6
Xload4 out high cascode vss sg13_lv_nmos w=24u l=0.13u ng=6
Xdump4 dump low cascode vss sg13_lv_nmos w=24u l=0.13u ng=6

* GATE LINES
* Every line is an rppd and MIM low-pass (about 100 MHz), so the cascode gates are
* an AC ground and supply ripple does not reach them.
Xfixedr vdd fixed vss rppd w=1u l=4u b=0          ; 1.1 kohm
Xfixedc fixed vss_gain cap_cmim w=30u l=30u            ; 1.35 pF
Xlowr lowdrive low vss rppd w=1u l=4u b=0
Xlowc low vss_gain cap_cmim w=30u l=30u
Xhighr highdrive high vss rppd w=1u l=4u b=0       ; 1.1 kohm, as the low line
Xhighc high vss_gain cap_cmim w=23u l=23u              ; 0.8 pF

* DECODE
* select is high in the high range only: range high and attenuate low.
Xrange_p range_bar range vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xrange_n range_bar range vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xnor_pa nor_mid range_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xnor_pb select attenuate nor_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xnor_na select range_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xnor_nb select attenuate vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xselect_p deselect select vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xselect_n deselect select vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* LINE DRIVERS
* Make before break: each pull-down is a stack whose lower device waits for an
* RC copy of the input, so the line that gives up the current starts to fall
* only after the other line has risen. The delay is fixed, so with a pin edge of
* about a microsecond the rising line is the slower one, and high to attenuating
* breaks first.
Xhigh_p highdrive deselect vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xhigh_n highdrive deselect high_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
Xhigh_wait high_stack deselect_late vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xhigh_delay deselect deselect_late vss rhigh w=0.5u l=16u b=0                  ; about 53 kohm
Xhigh_hold vss deselect_late vss vss sg13_lv_nmos w=5u l=5u ng=1            ; gate area as the delay's capacitor
Xlow_p lowdrive select vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xlow_n lowdrive select low_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
Xlow_wait low_stack select_late vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xlow_delay select select_late vss rhigh w=0.5u l=16u b=0                  ; about 53 kohm
Xlow_hold vss select_late vss vss sg13_lv_nmos w=5u l=5u ng=1            ; gate area as the delay's capacitor

* LOAD
* Lp2 feeds out from vdd and R_L sits beside it, so the DC drop is the coil's
* 7.2 ohm alone (35 mV in high gain, 8 mV in low gain) and the driver's gate sees
* no step when the range changes.
Xload vdd out vss rppd w=12.5u l=7u b=0       ; about 150 ohm

* DECOUPLING
* Nearly undamped, so that vdd stays tied to vss_gain in band.
* With 30 ohm, high-gain S11 at 6 GHz was 0.8 dB worse at fast_cold with 0.15 nH
* ground bonds and 2 nH supply bonds.
Xdampr vdd decap vss rppd w=50u l=0.5u b=0        ; 4 ohm
* Each 5 pF MIM is four 29u units, a 58u square.
Xdampc_1 decap vss_gain cap_cmim w=29u l=29u           ; 5 pF in four
Xdampc_2 decap vss_gain cap_cmim w=29u l=29u
Xdampc_3 decap vss_gain cap_cmim w=29u l=29u
Xdampc_4 decap vss_gain cap_cmim w=29u l=29u
Xbypass_1 vdd vss_gain cap_cmim w=29u l=29u            ; 5 pF in four
Xbypass_2 vdd vss_gain cap_cmim w=29u l=29u
Xbypass_3 vdd vss_gain cap_cmim w=29u l=29u
Xbypass_4 vdd vss_gain cap_cmim w=29u l=29u

* DUMP SUPPLY
* The dump-side drains return to their own node, decoupled to vss_gain. Dumped on
* vdd, the low-gain current came back to out through the supply impedance, which
* took 0.7 to 1.1 dB off the step and raised the low-gain S11 to -8.5 dB.
Xdump_feed vdd dump vss rppd w=20u l=2u b=0       ; 30 ohm, 0.12 V at the 4.1 mA of the low range
Xdump_cap1 dump vss_gain cap_cmim w=30u l=30u
Xdump_cap2 dump vss_gain cap_cmim w=30u l=30u
Xdump_cap3 dump vss_gain cap_cmim w=30u l=30u
Xdump_cap4 dump vss_gain cap_cmim w=30u l=30u

.ends umbar_gain
