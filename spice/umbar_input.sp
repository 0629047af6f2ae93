.subckt umbar_input pad gate source drain load peak bias attenuate vdd vss

* INPUT DEVICE
* 2.4 pF, about 10x Cgs of M1, as two units of the 40u square's area
XCblock_1 gate gate_m1 cap_cmim w=28.3u l=28.3u
XCblock_2 gate gate_m1 cap_cmim w=28.3u l=28.3u
XRfeed bias gate_m1 vss rhigh w=0.5u l=5u b=0  $ 16.5 kohm, 12.4 kohm at bcs

* M1 is 192u in 48 fingers of 4u, 30 uA/um at 6 mA. The RF model puts a fixed
* 40 ohm gate offset on every instance whatever its finger count, so M1 is
* split into 16 cells to bring the gate resistance near 3 ohm.
XM1_1 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_2 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_3 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_4 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_5 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_6 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_7 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_8 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_9 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_10 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_11 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_12 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_13 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_14 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_15 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1
XM1_16 cascode gate_m1 source vss sg13_lv_nmos w=12u l=0.13u ng=3 rfmode=1

* CASCODE
* 128u keeps the capacitance on load low. The RF model's gate offset is split
* over 8 cells as for M1.
XM2_1 drain gate_m2 cascode vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
XM2_2 drain gate_m2 cascode vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
XM2_3 drain gate_m2 cascode vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
XM2_4 drain gate_m2 cascode vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
XM2_5 drain gate_m2 cascode vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
XM2_6 drain gate_m2 cascode vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
XM2_7 drain gate_m2 cascode vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
XM2_8 drain gate_m2 cascode vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
* M2's gate MIM returns to vdd, where the load current of the stage closes, and
* not to vss. On vss it fed M2's gate current (mostly Cgd from the drain swing)
* into the ground bond that degenerates M1, and k fell to 0.37 at 0.2 nH.
XRgate_m2 vdd gate_m2 vss rppd w=1u l=4u b=0     $ 1.1 kohm with 3.75 pF, corner near 40 MHz
XCgate_m2_1 gate_m2 vdd cap_cmim w=29u l=29u     $ three units of 1.26 pF
XCgate_m2_2 gate_m2 vdd cap_cmim w=29u l=29u
XCgate_m2_3 gate_m2 vdd cap_cmim w=29u l=29u

* LOAD
* R1 is fed from vdd through the peaking coil Lp1. Its drop and the coil's
* (0.31 V and 35 mV at 5.93 mA) stay under the threshold of M2, so M2 stays
* saturated with its gate at vdd.
XR1 peak load vss rppd w=20u l=3.7u b=0         $ 51 ohm

* SUPPLY DECAP
* Each 3 pF unit carries 33 ohm so that the supply resonance with the bond
* wire stays damped. Do not add undamped MIM on vdd. These MIMs turn vdd ripple
* from the later stages into vss current, which M1 sees through the ground bond,
* so the damping is kept above the 20 ohm that the resonance alone needs.
* Each 45u square is drawn as three units of 26u.
XRdamp_1 vdd decap_1 vss rppd w=10u l=1u b=0     $ 33 ohm
XCdecap_1_1 decap_1 vss cap_cmim w=26u l=26u
XCdecap_1_2 decap_1 vss cap_cmim w=26u l=26u
XCdecap_1_3 decap_1 vss cap_cmim w=26u l=26u
XRdamp_2 vdd decap_2 vss rppd w=10u l=1u b=0
XCdecap_2_1 decap_2 vss cap_cmim w=26u l=26u
XCdecap_2_2 decap_2 vss cap_cmim w=26u l=26u
XCdecap_2_3 decap_2 vss cap_cmim w=26u l=26u

* ATTENUATOR
* With the gate coil as its series arm, the two switches make a resistive pi
* that takes about 12 dB off M1's drive and keeps the match. Both drains sit at
* the input's DC level of 0 V, so neither switch needs a coupling MIM. Each rppd
* carries about half of its shunt, which halves the step's spread from the
* switches' on-resistance (11.1 to 14.3 dB over the corners with switches alone).
* Off, the switches detune the match, and the gate coil is 1.8 nH for them.
Xatt_pad_r pad pad_shunt vss rppd w=10u l=0.9u b=0                      $ 30 ohm at tt
Xatt_pad pad_shunt attenuate_line vss vss sg13_lv_nmos w=24u l=0.13u ng=6  $ 26 ohm on at tt
Xatt_gate_r gate gate_shunt vss rppd w=14u l=0.9u b=0                   $ 22 ohm at tt
Xatt_gate gate_shunt attenuate_line vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ 20 ohm on at tt
Xatt_r attenuate attenuate_line vss rppd w=1u l=4u b=0                  $ 1.1 kohm
Xatt_c attenuate_line vss cap_cmim w=16u l=16u                          $ 0.39 pF

.ends umbar_input
