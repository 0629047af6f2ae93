.include umbar_input.sp
.include umbar_gain.sp
.include umbar_driver.sp
.include umbar_bias.sp

.subckt umbar_core gate source drain load peak_input peak_gain rf_out range vdd vss vss_gain vss_driver
Xinput gate source drain load peak_input bias_input vdd vss umbar_input
Xgain load gain_out peak_gain range bias_gain vdd vss vss_gain umbar_gain
Xdriver gain_out rf_out bias_driver vdd vss vss_driver umbar_driver
Xbias bias_input bias_gain bias_driver vdd vss umbar_bias
.ends umbar_core
