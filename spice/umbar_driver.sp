.subckt umbar_driver in out bias vdd vss

* INPUT COUPLING AND GATE FEED
* The coupling time constant must stay under 4 ns, because out of the gain stage
* moves by 0.2 V with range. It is 3.7 ns at res and cap wcs, R_L included.
Xcouple in gate cap_cmim w=44u l=44u              ; 2.9 pF
Xfeed bias gate vss rppd w=1u l=3.6u b=0          ; 1.0 kohm

* OUTPUT DEVICE
* M6 is 128u in eight RF cells of 4u fingers, for the same gate resistance reason as M3.
Xm6a drain gate vss vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6b drain gate vss vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6c drain gate vss vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6d drain gate vss vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6e drain gate vss vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6f drain gate vss vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6g drain gate vss vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xm6h drain gate vss vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
Xrd vdd drain vss rppd w=10u l=3.58u b=0          ; 100 ohm, 0.4 V at 4 mA
Xoutput drain out cap_cmim w=50u l=50u            ; 3.75 pF, 7 ohm at 6 GHz against the 50 ohm port

* DECOUPLING
* The plain MIM keeps the supply impedance reactive in band, as in the gain stage.
Xdampr vdd decap vss rppd w=20u l=2u b=0          ; 30 ohm
Xdampc decap vss cap_cmim w=58u l=58u             ; 5 pF
Xbypass vdd vss cap_cmim w=45u l=45u              ; 3 pF

* WIRE LOADS
Xwgate gate vss cparasitic c=10f
Xwdrain drain vss cparasitic c=20f

.ends umbar_driver
