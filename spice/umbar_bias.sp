.subckt umbar_bias bias_input bias_gain bias_driver vdd vss

* BETA MULTIPLIER
Xdiode ngate ngate vss vss sg13_lv_nmos w=2u l=0.3u ng=1
Xwide1 pgate ngate rb_top vss sg13_lv_nmos w=2u l=0.3u ng=1 ; K = 8, common centroid around Xdiode
Xwide2 pgate ngate rb_top vss sg13_lv_nmos w=2u l=0.3u ng=1
Xwide3 pgate ngate rb_top vss sg13_lv_nmos w=2u l=0.3u ng=1
Xwide4 pgate ngate rb_top vss sg13_lv_nmos w=2u l=0.3u ng=1
Xwide5 pgate ngate rb_top vss sg13_lv_nmos w=2u l=0.3u ng=1
Xwide6 pgate ngate rb_top vss sg13_lv_nmos w=2u l=0.3u ng=1
Xwide7 pgate ngate rb_top vss sg13_lv_nmos w=2u l=0.3u ng=1
Xwide8 pgate ngate rb_top vss sg13_lv_nmos w=2u l=0.3u ng=1
Xrb rb_top vss vss rppd w=1u l=9.58u b=0 ; 2.5 kohm, 62.5 uA a branch at typical
Xpmos_ref ngate pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xpmos_diode pgate pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xngate_cap ngate vss cap_cmim w=15u l=15u
Xpgate_cap pgate vdd cap_cmim w=15u l=15u

* LEAKAGE CLAMPS
* Each rhigh holds its gate line at its rail while the loop is off, so the loop
* gain is near zero there and the zero-current state stays put without the
* start-up, both in a transient and in an operating-point solve from zero.
* Without the pgate clamp a DC solve with no start-up lands on a running or
* half-on point. The ngate clamp is sized for the leakage at ff and 85 C. Together
* they take about 2.2 uA and lower I_ref by about 2.5 %, which R_b absorbs.
Xclamp ngate vss vss rhigh w=0.5u l=100u b=0 ; 325 kohm
Xpclamp vdd pgate vss rhigh w=0.5u l=400u b=0 ; 1.3 Mohm

* START-UP
* Static, so it also acts when the supply is already at its final value.
* Xpullup charges start while ngate is low, and Xinject then pulls pgate down.
* Xsense has the diode's length and empties start once ngate is up, after which
* only the pull-up's 0.5 to 1.4 uA flows and Xinject leaks under 1 nA.
Xpullup start vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
Xsense start ngate vss vss sg13_lv_nmos w=1u l=0.3u ng=1
Xinject pgate start vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* MIRRORS
* One 24u/1u unit for every 62.5 uA branch, long for output resistance and wide
* enough to leave the mirror in saturation at 1.08 V.
Xmirror_input1 bias_input pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input2 bias_input pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input3 bias_input pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain1 bias_gain pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain2 bias_gain pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver1 bias_driver pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver2 bias_driver pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1

* CASCODE GATE LOW-PASS
Xcascode_res vdd cascode_gate vss rppd w=0.5u l=10u b=0 ; 5.3 kohm
Xcascode_cap cascode_gate vss cap_cmim w=26u l=26u ; 1 pF, corner near 30 MHz

* INPUT REPLICA
* Widths are trimmed so that each RF device carries 32 times its replica's
* current at typical. They sit a little above 1/32 because the replica Vds is
* lower than that of the RF device.
Xinput_cascode bias_input cascode_gate input_mid vss sg13_lv_nmos w=4u l=0.13u ng=1 ; 1/32 of M2
Xinput_replica input_mid bias_input input_source vss sg13_lv_nmos w=6.38u l=0.13u ng=2 ; 187.5 uA
Xinput_coil_drop input_source vss vss rsil w=1u l=4.8u b=0 ; 42 ohm, 32 times 1.3 ohm, a little over the coils' 1.06 ohm
Xinput_decap bias_input vss cap_cmim w=40u l=40u ; 2.4 pF, holds the line against RF from the gate feed

* GAIN REPLICA
Xgain_cascode bias_gain cascode_gate gain_mid vss sg13_lv_nmos w=3u l=0.13u ng=1 ; 1/32 of the four cascodes
Xgain_replica gain_mid bias_gain vss vss sg13_lv_nmos w=4.07u l=0.13u ng=1 ; 125 uA, one finger like M3's
Xgain_decap bias_gain vss cap_cmim w=40u l=40u ; 2.4 pF, as on bias_input

* DRIVER REPLICA
* A plain diode at about 0.62 V against 0.8 V on M6, so the copy ratio moves
* by about 5 % over the corners.
Xdriver_replica bias_driver bias_driver vss vss sg13_lv_nmos w=4.28u l=0.13u ng=1 ; 125 uA
Xdriver_decap bias_driver vss cap_cmim w=40u l=40u ; 2.4 pF, as on bias_input

* LINE BLEEDERS
* About 0.5 uA each. They define the bias lines while the bias is off, because
* lines held by leakage alone at -40 C stop a DC solve of the whole amplifier
* from converging directly, and its gmin stepping then lands on the running
* point whether or not the start-up is there.
Xbleed_input bias_input vss vss rhigh w=0.5u l=400u b=0 ; 1.3 Mohm
Xbleed_gain bias_gain vss vss rhigh w=0.5u l=400u b=0
Xbleed_driver bias_driver vss vss rhigh w=0.5u l=400u b=0

* WIRE LOADS
Xwire_ngate ngate vss cparasitic c=15f
Xwire_pgate pgate vss cparasitic c=25f
Xwire_start start vss cparasitic c=5f
Xwire_rb rb_top vss cparasitic c=5f
Xwire_cascode cascode_gate vss cparasitic c=10f
Xwire_input_mid input_mid vss cparasitic c=5f
Xwire_input_source input_source vss cparasitic c=5f
Xwire_gain_mid gain_mid vss cparasitic c=5f
.ends umbar_bias
