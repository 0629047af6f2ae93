* UMBAR BLOCKS BETWEEN BARE PORTS
* Each block carries its own bias block and its own package model, and nothing
* of the next stage, so that a cascade of their two-ports counts every loading
* once. The supply, ports and range drive belong to the testbench. Each carries
* the pad protection too: the input stage with rf_in at its pad and the range pad
* held high, the later stages with the rf_in diodes returned to vss.

* INPUT STAGE
* From the pad to load, with the pad capacitance, every coil and Lp1. Lp2 of
* umbar_coils hangs from vdd with only its 10 fF wire load at the far end.
.subckt block_input rf_in load attenuate supply
Cpad rf_in 0 100f
Xcoils rf_in gate source drain load peak_input gain_out vdd vss umbar_coils
Xinput rf_in gate source drain load peak_input bias_input attenuate vdd vss umbar_input
Xbias bias_input bias_gain bias_driver vdd vss umbar_bias
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Xesd rf_in vdd attenuate vdd vss vss_gain vss_driver umbar_esd
.ends block_input

* GAIN STAGE
* From the coupling MIM to gain_out, with Lp2. The 10 fF wire load that
* umbar_coils puts on gain_out is left out.
.subckt block_gain in out range attenuate supply
Xpeak vdd out umbar_peak_gain
Xgain in out range attenuate bias_gain vdd vss vss_gain umbar_gain
Xbias bias_input bias_gain bias_driver vdd vss umbar_bias
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Xesd vss range attenuate vdd vss vss_gain vss_driver umbar_esd
.ends block_gain

* DRIVER
* From the coupling MIM into the 100 fF of the output port.
.subckt block_driver in rf_out supply
Xdriver in rf_out bias_driver vdd vss vss_driver umbar_driver
Xbias bias_input bias_gain bias_driver vdd vss umbar_bias
Xpackage supply vdd vss vss_gain vss_driver umbar_package
Xesd vss vdd vss vdd vss vss_gain vss_driver umbar_esd
Cload rf_out 0 100f
.ends block_driver
