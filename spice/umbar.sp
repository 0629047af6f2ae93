.include umbar_core.sp
.include umbar_coils.sp
.include umbar_esd.sp

.subckt umbar rf_in rf_out range attenuate vdd vss vss_gain vss_driver
Xcore rf_in gate source drain load peak_input gain_out rf_out range attenuate vdd vss vss_gain vss_driver umbar_core
Xcoils rf_in gate source drain load peak_input gain_out vdd vss umbar_coils
Xesd rf_in range attenuate vdd vss vss_gain vss_driver umbar_esd
.ends umbar
