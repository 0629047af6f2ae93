.subckt umbar_bias bias_input bias_gain bias_driver vdd vss

* BETA MULTIPLIER
* Two cores of one diode and eight wide devices share ngate, pgate and R_b, so I_ref is
* 125 uA a branch. The devices are long for matching (sigma of Vt under 1 mV). R_b is
* split over rppd, rsil and rhigh to bring back the corner spread of the former 2u/0.3u
* core: rsil adds the positive temperature coefficient and rhigh the wider process
* spread. The loop is constant-gm, so the currents still rise with temperature: at tt
* M1 draws 4.78, 5.93 and 7.06 mA at -40, 27 and 85 C (startup bench, +48 %).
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
* The rsil is written as its four drawn segments, because the model adds the end
* resistance of every instance. As one 116.1u instance it ran the stage currents
* 1.8 % above those of the extracted layout.
Xrb_silicide1 rb_middle rb_silicide1 vss rsil w=2u l=29.025u b=0 ; 405 ohm in all, 36 % of R_b sets the temperature slope
Xrb_silicide2 rb_silicide1 rb_silicide2 vss rsil w=2u l=29.025u b=0
Xrb_silicide3 rb_silicide2 rb_silicide3 vss rsil w=2u l=29.025u b=0
Xrb_silicide4 rb_silicide3 rb_bottom vss rsil w=2u l=29.025u b=0
Xrb_high rb_bottom vss vss rhigh w=10u l=0.58u b=0 ; 96 ohm, 8.5 % of R_b sets the process spread
* The PMOS pair is drawn as a cross-coupled quad of 12u fingers, like the mirror
* fingers. Keep every PMOS finger at 12u or less: the kit's model loses current per
* um on wider single fingers, and a 24u/1u finger gave only 7 % more than a 12u/1u
* one at the same bias.
Xpmos_ref1 ngate pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1 ; 34 uA at tt
Xpmos_ref2 ngate pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xpmos_ref3 ngate pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xpmos_ref4 ngate pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xpmos_diode1 pgate pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xpmos_diode2 pgate pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xpmos_diode3 pgate pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xpmos_diode4 pgate pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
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
* One 12u/1u finger for every 31.25 uA of design current (33.8 uA at tt), the
* diode's own finger. The trims set each stage current at typical.
Xmirror_input1 input_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1 ; 10 fingers and a trim
Xmirror_input2 input_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_input3 input_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_input4 input_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_input5 input_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_input6 input_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_input7 input_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_input8 input_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_input9 input_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_input10 input_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_input_trim input_line pgate vdd vdd sg13_lv_pmos w=10.4u l=1u ng=1 ; M1 draws 5.93 mA at tt with it
Xmirror_gain1 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1 ; 24 fingers and a trim
Xmirror_gain2 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain3 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain4 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain5 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain6 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain7 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain8 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain9 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain10 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain11 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain12 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain13 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain14 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain15 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain16 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain17 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain18 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain19 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain20 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain21 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain22 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain23 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain24 gain_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_gain_trim gain_line pgate vdd vdd sg13_lv_pmos w=1.3u l=1u ng=1 ; M3 draws 4.90 mA at tt with it
Xmirror_driver1 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1 ; 26 fingers and a trim
Xmirror_driver2 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver3 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver4 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver5 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver6 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver7 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver8 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver9 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver10 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver11 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver12 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver13 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver14 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver15 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver16 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver17 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver18 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver19 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver20 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver21 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver22 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver23 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver24 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver25 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver26 driver_line pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=1
Xmirror_driver_trim driver_line pgate vdd vdd sg13_lv_pmos w=3.4u l=1u ng=1 ; M6 draws 5.01 mA at tt with it, with R_D at 75 ohm

* CASCODE GATE LOW-PASS
Xcascode_res vdd cascode_gate vss rppd w=0.5u l=10u b=0 ; 5.3 kohm
Xcascode_cap cascode_gate vss cap_cmim w=26u l=26u ; 1 pF, corner near 30 MHz

* INPUT REPLICA
* Each replica is one cell of its RF device, drawn like it, so it runs at the RF
* device's current density.
Xinput_cascode input_line cascode_gate input_middle vss sg13_lv_nmos w=8u l=0.13u ng=2 ; 1/16 of M2
Xinput_replica input_middle input_line input_source vss sg13_lv_nmos w=12u l=0.13u ng=3 ; one of M1's 16 cells
Xinput_coil_drop input_source vss vss rsil w=2u l=3.57u b=0 ; 17 ohm, 16 times the coils' 1.06 ohm

* GAIN REPLICA
Xgain_cascode gain_line cascode_gate gain_middle vss sg13_lv_nmos w=16u l=0.13u ng=4 ; 0.43 V on the replica drain against 0.45 V on M3
Xgain_replica gain_middle gain_line vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; one of M3's six cells

* DRIVER REPLICA
* A plain diode at 0.69 V against 0.55 V on M6's drain at tt, so the trim, not
* the ratio, sets M6's current.
Xdriver_replica driver_line driver_line vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; one of M6's six cells

* LINE FILTERS
* Each rppd brings the line's source impedance, replica included, times its decap
* to 1.8, 4.8 and 5.6 ns at tt. No DC current flows in them.
Xfilter_input input_line bias_input vss rppd w=1u l=1.3u b=0 ; 400 ohm, 740 ohm with the replica
Xfilter_gain gain_line bias_gain vss rppd w=1u l=6.76u b=0 ; 1.8 kohm, 1.98 kohm with the replica
Xfilter_driver driver_line bias_driver vss rppd w=1u l=8.15u b=0 ; 2.16 kohm, 2.31 kohm with the replica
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
