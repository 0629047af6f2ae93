.subckt umbar_peak supply feed inductance=1n
* Q of 10 at 6.75 GHz
Lpeak supply coil {inductance}
Rpeak coil feed {2*3.14159265*6.75e9*inductance/10}
.ends umbar_peak

* The two shunt-peaking coils have subcircuits of their own, so that the
* model's block testbenches take the same coil as the chain.
.subckt umbar_peak_input supply feed
Xcoil supply feed umbar_peak inductance=1.4n
.ends umbar_peak_input

.subckt umbar_peak_gain supply feed
Xcoil supply feed umbar_peak inductance=1.5n
.ends umbar_peak_gain

.subckt umbar_coils pad gate source drain load peak_input gain_out vdd vss

* Series resistors give the coil Q at 6.75 GHz (R = 2 pi f L / Q): Q of 15 for
* the gate coil, 10 for the others.

* GATE COIL
Lgate pad gate_coil 1.8n   $ 1.6n before the attenuator's switches
Rgate gate_coil gate 5.089

* DEGENERATION AND SECONDARY
* The secondary is written from its dotted end at vss. Reversing it turns the
* boost into extra degeneration.
Ldegen source degen_coil 50p
Rdegen degen_coil secondary_top 0.212
Lsecondary vss secondary_coil 200p
Rsecondary secondary_coil secondary_top 0.848

* TRANSFORMER PRIMARY
* L_sec/4, so n = 2 and k/n = 0.4
Lprimary load primary_coil 50p
Rprimary primary_coil drain 0.212

Ktransformer Lprimary Lsecondary 0.8

* SHUNT PEAKING
* Lp1 is in series with R1 on its supply side. Lp2 feeds gain_out straight from
* vdd beside R_L, so the gain stage's DC level is the coil's drop alone. Both
* are sized with the gate coil for a spread under 3 dB across 6.0 to 7.5 GHz.
* With the parallel load and the 1.8 nH gate coil, 1.7 nH put the spread at
* 3.0 dB at fast_cold.
Xpeak_input vdd peak_input umbar_peak_input
Xpeak_gain vdd gain_out umbar_peak_gain

* WIRE LOADS
XCwire_pad pad vss cparasitic c=10f
XCwire_gate gate vss cparasitic c=10f
XCwire_source source vss cparasitic c=10f
XCwire_drain drain vss cparasitic c=10f
XCwire_peak_input peak_input vss cparasitic c=10f
XCwire_gain_out gain_out vss cparasitic c=10f

.ends umbar_coils
