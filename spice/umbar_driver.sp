.subckt umbar_driver in out bias vdd vss vss_driver

* INPUT COUPLING AND GATE FEED
* The coupling time constant must stay under 4 ns, because out of the gain stage
* moves by 0.2 V with range. It is about 1.9 ns at res and cap wcs, R_L included.
* The feed is split around its own MIM on vss_driver. Fed straight from
* bias_driver, the gate's signal current returned through the bias line decap
* on vss.
* 1.45 pF in two units of 22u. At 2.9 pF the bottom plate put 56 fF on the gate,
* which cost 0.8 dB at slow_cold on the extraction.
Xcouple_1 in gate cap_cmim w=22u l=22u
Xcouple_2 in gate cap_cmim w=22u l=22u
Xfeed bias feed vss rppd w=1u l=0.72u b=0         ; 255 ohm with its ends, so that feed settles in about 0.35 ns after a range toggle
Xfeed_cap feed vss_driver cap_cmim w=30u l=30u    ; 1.35 pF, 20 ohm at 6 GHz against the 1 kohm feed
Xgate_feed feed gate vss rppd w=1u l=3.6u b=0     ; 1.0 kohm, sets the coupling time constant

* OUTPUT DEVICE
* M6 is 96u in six RF cells of 4u fingers at 5.01 mA, for the same gate resistance
* reason as M3. Its input capacitance sits on the gain stage's peaked load, and at
* that current the extracted chain gained 0.4 dB more at slow_cold with 96u than
* with 128u.
Xm6a drain gate vss_driver vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6b drain gate vss_driver vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6c drain gate vss_driver vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6d drain gate vss_driver vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6e drain gate vss_driver vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6f drain gate vss_driver vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xrd rd_top drain vss rppd w=13.2u l=3.58u b=0     ; 75 ohm, 0.64 V at 5.01 mA with its feed
* 3.75 pF, 7 ohm at 6 GHz against the 50 ohm port, as four units of 25u
Xoutput_1 drain out cap_cmim w=25u l=25u
Xoutput_2 drain out cap_cmim w=25u l=25u
Xoutput_3 drain out cap_cmim w=25u l=25u
Xoutput_4 drain out cap_cmim w=25u l=25u

* LOAD SUPPLY
* R_D hangs from its own node, decoupled to vss_driver, so that its share of M6's
* signal current closes inside the driver. Do not bypass vdd to vss_driver: vdd then
* follows the ground bond that carries the port current, and the bounce reaches the
* gain stage through its load (3 pF of bypass cost 2.1 dB of S21 and took k to 1.13
* at fast_cold). The feed is 52 ohm for the same reason, because rd_top follows
* vss_driver in band and the feed couples it to vdd. At 20 ohm, with M2's gate on
* vdd, k fell to 0.95 near 0.7 GHz at fast_cold.
Xrd_feed vdd rd_top vss rppd w=12u l=2.16u b=0    ; 52 ohm, k was 1.18 near 0.7 GHz at fast_cold with 42 ohm and 0.07 nH bonds
Xrd_cap1 rd_top vss_driver cap_cmim w=30u l=30u   ; 5.4 pF in four units
Xrd_cap2 rd_top vss_driver cap_cmim w=30u l=30u
Xrd_cap3 rd_top vss_driver cap_cmim w=30u l=30u
Xrd_cap4 rd_top vss_driver cap_cmim w=30u l=30u

* DECOUPLING
* This decap couples the vss_driver bond, which carries the port current, into
* vdd, and vdd reaches the input stage. With 30 ohm, k fell to 0.92 near 7.9 GHz
* at fast_cold with 0.2 nH ground bonds. More than about 45 ohm tilts the band,
* and the spread at ff, 85 C and 1.32 V goes over 3 dB.
Xdampr vdd decap vss rppd w=20u l=3.2u b=0        ; 45 ohm
* 5 pF, the 58u square's area in four units of 29u
Xdampc_1 decap vss_driver cap_cmim w=29u l=29u
Xdampc_2 decap vss_driver cap_cmim w=29u l=29u
Xdampc_3 decap vss_driver cap_cmim w=29u l=29u
Xdampc_4 decap vss_driver cap_cmim w=29u l=29u

.ends umbar_driver
