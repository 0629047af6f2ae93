.include umbar_input.sp
.include umbar_gain.sp
.include umbar_driver.sp
.include umbar_bias.sp

.subckt umbar_core pad gate source drain load peak_input gain_out rf_out range attenuate vdd vss vss_gain vss_driver
Xinput pad gate source drain load peak_input bias_input attenuate vdd vss umbar_input
Xgain load gain_out range attenuate bias_gain vdd vss vss_gain umbar_gain
Xdriver gain_out rf_out bias_driver vdd vss vss_driver umbar_driver
Xbias bias_input bias_gain bias_driver vdd vss umbar_bias
* FILL DECAP
* The spare area beside the bias block holds 56 MIM units of 30u (about 75 pF)
* from vdd to vss through 15 ohm. It damps the supply resonance with the bond
* wires, whose vdd ripple the rf_in vdd diode carries into the input. With 52 ohm,
* k in high gain fell to 1.03 near 0.58 GHz at fast_cold with 2 nH supply bonds
* and 0.3 coupling.
* Do not go much lower. A stiff vdd to vss tie carries the later stages' load
* currents into M1's ground bond: with 5 ohm, k fell to 0.82 near 5.5 GHz at
* fast_cold with 0.2 nH ground bonds.
* The bottom plates (Metal5) are on vss, so their substrate capacitance is idle.
Xfill_r vdd fill vss rppd w=42u l=2.16u b=0 ; 15 ohm, about 1.1 ns with the MIMs
Xfill_1 fill vss cap_cmim w=30u l=30u
Xfill_2 fill vss cap_cmim w=30u l=30u
Xfill_3 fill vss cap_cmim w=30u l=30u
Xfill_4 fill vss cap_cmim w=30u l=30u
Xfill_5 fill vss cap_cmim w=30u l=30u
Xfill_6 fill vss cap_cmim w=30u l=30u
Xfill_7 fill vss cap_cmim w=30u l=30u
Xfill_8 fill vss cap_cmim w=30u l=30u
Xfill_9 fill vss cap_cmim w=30u l=30u
Xfill_10 fill vss cap_cmim w=30u l=30u
Xfill_11 fill vss cap_cmim w=30u l=30u
Xfill_12 fill vss cap_cmim w=30u l=30u
Xfill_13 fill vss cap_cmim w=30u l=30u
Xfill_14 fill vss cap_cmim w=30u l=30u
Xfill_15 fill vss cap_cmim w=30u l=30u
Xfill_16 fill vss cap_cmim w=30u l=30u
Xfill_17 fill vss cap_cmim w=30u l=30u
Xfill_18 fill vss cap_cmim w=30u l=30u
Xfill_19 fill vss cap_cmim w=30u l=30u
Xfill_20 fill vss cap_cmim w=30u l=30u
Xfill_21 fill vss cap_cmim w=30u l=30u
Xfill_22 fill vss cap_cmim w=30u l=30u
Xfill_23 fill vss cap_cmim w=30u l=30u
Xfill_24 fill vss cap_cmim w=30u l=30u
Xfill_25 fill vss cap_cmim w=30u l=30u
Xfill_26 fill vss cap_cmim w=30u l=30u
Xfill_27 fill vss cap_cmim w=30u l=30u
Xfill_28 fill vss cap_cmim w=30u l=30u
Xfill_29 fill vss cap_cmim w=30u l=30u
Xfill_30 fill vss cap_cmim w=30u l=30u
Xfill_31 fill vss cap_cmim w=30u l=30u
Xfill_32 fill vss cap_cmim w=30u l=30u
Xfill_33 fill vss cap_cmim w=30u l=30u
Xfill_34 fill vss cap_cmim w=30u l=30u
Xfill_35 fill vss cap_cmim w=30u l=30u
Xfill_36 fill vss cap_cmim w=30u l=30u
Xfill_37 fill vss cap_cmim w=30u l=30u
Xfill_38 fill vss cap_cmim w=30u l=30u
Xfill_39 fill vss cap_cmim w=30u l=30u
Xfill_40 fill vss cap_cmim w=30u l=30u
Xfill_41 fill vss cap_cmim w=30u l=30u
Xfill_42 fill vss cap_cmim w=30u l=30u
Xfill_43 fill vss cap_cmim w=30u l=30u
Xfill_44 fill vss cap_cmim w=30u l=30u
Xfill_45 fill vss cap_cmim w=30u l=30u
Xfill_46 fill vss cap_cmim w=30u l=30u
Xfill_47 fill vss cap_cmim w=30u l=30u
Xfill_48 fill vss cap_cmim w=30u l=30u
Xfill_49 fill vss cap_cmim w=30u l=30u
Xfill_50 fill vss cap_cmim w=30u l=30u
Xfill_51 fill vss cap_cmim w=30u l=30u
Xfill_52 fill vss cap_cmim w=30u l=30u
Xfill_53 fill vss cap_cmim w=30u l=30u
Xfill_54 fill vss cap_cmim w=30u l=30u
Xfill_55 fill vss cap_cmim w=30u l=30u
Xfill_56 fill vss cap_cmim w=30u l=30u
.ends umbar_core
