.subckt umbar_esd rf_in range attenuate vdd vss vss_gain vss_driver

* The kit's 2 kV diodes and supply clamp, at the pads. Magic does not extract the
* kit's ESD diodes, so these stay outside the drawn core.

* RF INPUT
* About 22 fF to vdd and 33 fF to vss at 6.75 GHz, taken into the gate coil's match
Xrf_in_up vdd rf_in vss diodevdd_2kv
Xrf_in_down vdd rf_in vss diodevss_2kv

* RANGE PINS
Xrange_up vdd range vss diodevdd_2kv
Xrange_down vdd range vss diodevss_2kv
Xattenuate_up vdd attenuate vss diodevdd_2kv
Xattenuate_down vdd attenuate vss diodevss_2kv

* SUPPLY CLAMP
Xclamp vdd vss nmoscl_2

* GROUND PAIRS
* vss is the substrate ground. Each later ground reaches it from the substrate
* through the kit's vss diode, and returns through a vdd diode and the clamp.
* With that diode's well on vss, its junction put another 30 fF between the
* grounds, and k with 0.2 nH ground bonds was 0.01 lower.
Xgain_up vdd vss_gain vss diodevdd_2kv
Xgain_down vdd vss_gain vss diodevss_2kv
Xdriver_up vdd vss_driver vss diodevdd_2kv
Xdriver_down vdd vss_driver vss diodevss_2kv

.ends umbar_esd
