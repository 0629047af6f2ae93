.subckt umbar_bias bias_input bias_gain bias_driver vdd vss

* BETA MULTIPLIER
* Two cores of one diode and eight wide devices share ngate, pgate and R_b, so I_ref is
* 125 uA a branch. The devices are long for matching (sigma of Vt under 1 mV), which
* flattens the current over temperature. R_b is split over rppd, rsil and rhigh to bring
* back the corner spread of the former 2u/0.3u core: rsil adds the positive temperature
* coefficient and rhigh the wider process spread.
Xdiode1 ngate ngate vss vss sg13_lv_nmos w=14u l=2.1u ng=1 ; 29 um2 a device, strong inversion at 62.5 uA
Xdiode2 ngate ngate vss vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide1 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1 ; K = 8 for each diode
Xwide2 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide3 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide4 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide5 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide6 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide7 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide8 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide9 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide10 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide11 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide12 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide13 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide14 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide15 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xwide16 pgate ngate rb_top vss sg13_lv_nmos w=14u l=2.1u ng=1
Xrb rb_top rb_middle vss rppd w=4u l=9.45u b=0 ; 630 ohm, 4u wide for 0.25 % width mismatch
Xrb_silicide rb_middle rb_bottom vss rsil w=2u l=116.1u b=0 ; 405 ohm, 36 % of R_b sets the temperature slope
Xrb_high rb_bottom vss vss rhigh w=10u l=0.58u b=0 ; 96 ohm, 8.5 % of R_b sets the process spread
Xpmos_ref1 ngate pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ; the mirror unit
Xpmos_ref2 ngate pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xpmos_diode1 pgate pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xpmos_diode2 pgate pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xngate_cap ngate vss cap_cmim w=15u l=15u
Xpgate_cap pgate vdd cap_cmim w=15u l=15u

* LEAKAGE CLAMPS
* Each rhigh holds its gate line at its rail while the loop is off, so the loop
* gain is near zero there and the zero-current state stays put without the
* start-up, both in a transient and in an operating-point solve from zero.
* Without the pgate clamp a DC solve with no start-up lands on a running or
* half-on point. Both are sized for the leakage of the two long cores at ss and
* 85 C, where 325 kohm on ngate let the loop start without the start-up.
Xclamp ngate vss vss rhigh w=0.5u l=30u b=0 ; 98 kohm
Xpclamp vdd pgate vss rhigh w=0.5u l=100u b=0 ; 325 kohm

* START-UP
* Static, so it also acts when the supply is already at its final value.
* Xpullup charges start while ngate is low, and Xinject then pulls pgate down.
* Xsense has the diode's length and empties start once ngate is up, after which
* only the pull-up's 0.5 to 1.4 uA flows and Xinject leaks under 1 nA.
Xpullup start vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
Xsense start ngate vss vss sg13_lv_nmos w=1u l=2.1u ng=1
Xinject pgate start vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* MIRRORS
* One 24u/1u unit for every 62.5 uA of design current (about 67 uA at tt), long
* for output resistance and wide enough to leave the mirror in saturation at
* 1.08 V. The trim units set the gain and driver copies at typical, because a 4u
* replica finger without trimmed width copies a few percent high.
Xmirror_input1 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ; 22 units, 1.375 mA
Xmirror_input2 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input3 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input4 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input5 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input6 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input7 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input8 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input9 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input10 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input11 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input12 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input13 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input14 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input15 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input16 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input17 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input18 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input19 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input20 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input21 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_input22 input_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain1 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ; 18 units and a trim
Xmirror_gain2 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain3 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain4 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain5 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain6 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain7 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain8 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain9 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain10 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain11 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain12 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain13 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain14 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain15 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain16 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain17 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain18 gain_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_gain_trim gain_line pgate vdd vdd sg13_lv_pmos w=7.47u l=1u ng=1 ; M3 draws 5.0 mA at tt with it
Xmirror_driver1 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1 ; 26 units and a trim
Xmirror_driver2 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver3 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver4 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver5 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver6 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver7 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver8 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver9 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver10 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver11 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver12 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver13 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver14 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver15 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver16 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver17 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver18 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver19 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver20 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver21 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver22 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver23 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver24 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver25 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver26 driver_line pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=1
Xmirror_driver_trim driver_line pgate vdd vdd sg13_lv_pmos w=24.5u l=1u ng=1 ; M6 draws 5.2 mA at tt with it

* CASCODE GATE LOW-PASS
Xcascode_res vdd cascode_gate vss rppd w=0.5u l=10u b=0 ; 5.3 kohm
Xcascode_cap cascode_gate vss cap_cmim w=26u l=26u ; 1 pF, corner near 30 MHz

* INPUT REPLICA
* 12 of M1's 48 fingers, each an instance of its own, so that the length mismatch
* averages over the fingers as it does in M1.
Xinput_cascode1 input_line cascode_gate input_middle vss sg13_lv_nmos w=4u l=0.13u ng=1 ; 32u, 1/4 of M2
Xinput_cascode2 input_line cascode_gate input_middle vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_cascode3 input_line cascode_gate input_middle vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_cascode4 input_line cascode_gate input_middle vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_cascode5 input_line cascode_gate input_middle vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_cascode6 input_line cascode_gate input_middle vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_cascode7 input_line cascode_gate input_middle vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_cascode8 input_line cascode_gate input_middle vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_replica1 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1 ; M1's finger, 1/4 of M1
Xinput_replica2 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_replica3 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_replica4 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_replica5 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_replica6 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_replica7 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_replica8 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_replica9 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_replica10 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_replica11 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_replica12 input_middle input_line input_source vss sg13_lv_nmos w=4u l=0.13u ng=1
Xinput_coil_drop input_source vss vss rsil w=4u l=1.69u b=0 ; 5.2 ohm, 4 times 1.3 ohm

* GAIN REPLICA
Xgain_cascode1 gain_line cascode_gate gain_middle vss sg13_lv_nmos w=3u l=0.13u ng=1 ; 24u, 1/4 of the four cascodes
Xgain_cascode2 gain_line cascode_gate gain_middle vss sg13_lv_nmos w=3u l=0.13u ng=1
Xgain_cascode3 gain_line cascode_gate gain_middle vss sg13_lv_nmos w=3u l=0.13u ng=1
Xgain_cascode4 gain_line cascode_gate gain_middle vss sg13_lv_nmos w=3u l=0.13u ng=1
Xgain_cascode5 gain_line cascode_gate gain_middle vss sg13_lv_nmos w=3u l=0.13u ng=1
Xgain_cascode6 gain_line cascode_gate gain_middle vss sg13_lv_nmos w=3u l=0.13u ng=1
Xgain_cascode7 gain_line cascode_gate gain_middle vss sg13_lv_nmos w=3u l=0.13u ng=1
Xgain_cascode8 gain_line cascode_gate gain_middle vss sg13_lv_nmos w=3u l=0.13u ng=1
Xgain_replica1 gain_middle gain_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; M3's finger, 1/4 of M3
Xgain_replica2 gain_middle gain_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xgain_replica3 gain_middle gain_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xgain_replica4 gain_middle gain_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xgain_replica5 gain_middle gain_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xgain_replica6 gain_middle gain_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* DRIVER REPLICA
* A plain diode at about 0.62 V against 0.59 V on M6's drain at tt.
Xdriver_replica1 driver_line driver_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; M6's finger, 1/3 of M6
Xdriver_replica2 driver_line driver_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdriver_replica3 driver_line driver_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdriver_replica4 driver_line driver_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdriver_replica5 driver_line driver_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdriver_replica6 driver_line driver_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdriver_replica7 driver_line driver_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdriver_replica8 driver_line driver_line vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* LINE FILTERS
* The replicas are 8 to 11 times stronger than the former 1/32 copies, so each
* line is fed through an rppd that brought its source impedance, and the decap's
* time constant, back to the former 1.8, 4.8 and 5.6 ns. They were set before the
* gain and driver replicas changed with the re-centring and were not measured
* again. No DC current flows in them.
Xfilter_input input_line bias_input vss rppd w=1u l=2.06u b=0 ; 600 ohm
Xfilter_gain gain_line bias_gain vss rppd w=1u l=2.92u b=0 ; 820 ohm
Xfilter_driver driver_line bias_driver vss rppd w=1u l=2.72u b=0 ; 770 ohm
Xinput_decap1 bias_input vss cap_cmim w=28.3u l=28.3u ; 2.4 pF, holds the line against RF from the gate feed
Xinput_decap2 bias_input vss cap_cmim w=28.3u l=28.3u ; two 28.3u units have the area of one 40u side
Xgain_decap1 bias_gain vss cap_cmim w=28.3u l=28.3u ; as on bias_input
Xgain_decap2 bias_gain vss cap_cmim w=28.3u l=28.3u
Xdriver_decap1 bias_driver vss cap_cmim w=28.3u l=28.3u ; as on bias_input
Xdriver_decap2 bias_driver vss cap_cmim w=28.3u l=28.3u

* LINE BLEEDERS
* About 0.5 uA each. They define the bias lines while the bias is off, because
* lines held by leakage alone at -40 C stop a DC solve of the whole amplifier
* from converging directly, and its gmin stepping then lands on the running point
* whether or not the start-up is there. They sit on the replica side of the
* filters to avoid a DC drop across them.
Xbleed_input input_line vss vss rhigh w=0.5u l=400u b=0 ; 1.3 Mohm
Xbleed_gain gain_line vss vss rhigh w=0.5u l=400u b=0
Xbleed_driver driver_line vss vss rhigh w=0.5u l=400u b=0

.ends umbar_bias
