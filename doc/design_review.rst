Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked cases by hand at the worst corner, with the real port loads, and reported only faults that they could show. Every fix of R1 to R9 is in the first cut of the circuit, and no limit was eased. A later reading of the plan added case D1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - At input match the first stage's transconductance is only about wT/(2 w Rs), 38 to 46 mS at 7.5 GHz. A 50 ohm load with 0.4 pF on ``load`` then gives 2.7 to 6.5 dB, and S21 lands between 14 and 20 dB, under 16 dB at slow_hot.
     - high
     - Every stage is budgeted as Gm R/abs(1 + jwRC) at 7.5 GHz. R1 drops about 0.4 V and sits 0.1 V under M2's threshold. M3 and M6 run at 60 to 100 uA/um. The design target is 18 dB at every corner.
     - rows ``s21_high`` and ``function`` at every corner
   * - R2
     - With a driver gate feed of 5 kohm or more and a coupling time constant under 4 ns, the coupling MIM is only 0.3 to 0.5 pF against about 0.3 pF of M6, which loses 2.3 to 6.4 dB.
     - high
     - The driver's feed is 1 to 1.5 kohm of rppd with 2 to 3 pF of coupling. Only M1 keeps a large feed resistor.
     - rows ``s21_high`` and ``toggle`` (stretch)
   * - R3
     - Reversed transformer dots only move Re(Zin) at match and cost 3 to 4 dB of S21, so a design with 20 dB still passes ``s21_high`` and a planted reversal goes unseen.
     - high
     - The boost is measured by the model as M1's effective transconductance with the coupling as drawn over the same with k = 0, and row ``boost`` holds it between 1 and 2. A project test reads the coil netlist.
     - ``tests/test_coils.py`` now; row ``boost`` and planted fault F2 once the model exists (pending)
   * - R4
     - Blocks characterised with their next stage attached and then cascaded count M3's and M6's input capacitance twice, so the model reads 3.7 to 5.9 dB low against a 0.5 dB row.
     - high
     - Each block is a two-port between bare ports with the bias attached and nothing downstream. S-parameters are cascaded, and each block's noise is taken at the output impedance of the chain ahead of it.
     - row ``model_gain`` and the two-stage RC known-answer test, both with the model (pending)
   * - R5
     - The 1 nH bond wire and 17 pF of decap resonate at 1.22 GHz with a Q near 15. Ripple reaches M1's drain through M2's gate, and k falls to about 0.3 in high gain.
     - high
     - The decap carries a damping resistor for a Q of at most 2. Every gate held at vdd for DC reaches it through a low-pass under 0.3 GHz. The ``sp`` sweep is dense from 0.5 to 2 GHz.
     - rows ``k_high``, ``k_low``, ``delta_high`` and ``delta_low`` at every corner
   * - R6
     - With the start-up cut, the supply current is leakage at 15 and 40 us alike, so the error reads near 0 % and the planted fault F1 fails nothing.
     - high
     - A supply current under 1 mA at 40 us counts as an error of 100 %.
     - row ``startup``, planted fault F1, ``tests/test_measure.py``
   * - R7
     - Plain diode replicas sit at Vds = Vgs, about 0.7 V, while M1 and M3 sit near 0.33 V at slow_cold. DIBL then leaves the RF devices 18 to 30 % under their copied current.
     - medium
     - Each replica is cascoded by a copy of its stage's cascode.
     - row ``startup`` (supply current) and ``s21_high`` at the slow corners
   * - R8
     - The known answer of 3.48 dB for a loss of 2 at 85 C contradicts the 3.01 dB at 290 K, so a tight test would fail a correct measurement.
     - low
     - A loss of 2 gives 3.01 dB at 290 K and 3.49 dB at 85 C, both within 0.02 dB.
     - ``tests/test_measure.py``, run through ngspice
   * - R9
     - A 5 kohm gate feed on M1 adds about 0.036 to the noise factor, not the budgeted 0.02.
     - low
     - M1's gate feed is at least 10 kohm.
     - row ``nf_high``
   * - D1
     - The rows are held only to schematics in a configuration of kind models. Parasitics that move NF at 7.5 GHz from 4.3 to 4.7 dB, S11 to -5 dB or k under 1 would pass CI, because no configuration runs these rows on the extracted layout.
     - high
     - Every row, the mismatch run and the model comparison must run on the extracted ``umbar_core`` with ``umbar_coils`` at every corner once the layout exists, and a schematic must not stand in for a drawn block. Nothing is drawn yet.
     - pending item ``extracted-rows`` until the layout exists

Review of the peaking coils
---------------------------

The first cut missed its gain budget, and two shunt-peaking coils were added (``architecture.md``). The changed plan was read by a reviewer who had no part in it, with the specification and both plans only. The reviewer worked the cases by hand and with a stand-in netlist of its own at tt, slow_hot, slow_cold, fast_cold and a fast and hot crossing. Stability, the range step, the driver's coupling and the noise figure were found sound. Three faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - P1
     - The model characterises each block between bare ports. With Lp2 in ``umbar_coils``, a bare gain stage has no peaking, and removing Lp2 alone moves S21 at 6.75 GHz from 21.4 to 17.0 dB, far outside the 0.5 dB row.
     - high
     - Each peaking coil is its own subcircuit (``umbar_peak``) inside ``umbar_coils``, so the input-stage block bench takes Lp1 and the gain-stage block bench takes Lp2. The coil test reads the new port order.
     - row ``model_gain`` once the model exists (pending), ``tests/test_coils.py``
   * - P2
     - The stated block gains summed to 17.6 dB, not 19 dB, and the stand-in lost about 2 dB from tt to slow_hot. The plan's tt figure then leaves about 16.9 dB at slow_hot, under the 18 dB design target.
     - medium
     - The coils were tuned at the slow corners to 1.5 and 1.8 nH, which raised the least in-band S21 by about 1.2 dB at every corner in a scratch run (17.0 dB at slow_cold from an AC run). The budget table states gains that add up.
     - row ``s21_high`` at every corner
   * - P3
     - The headroom sums left out the resistor corners. At fast_cold R1 at -10 % with Lp1 drops 0.339 V against a threshold of 0.416 V, only 77 mV under it, and at a fast and hot crossing the drop exceeds the threshold.
     - low
     - R1 is trimmed to 51 ohm. In the built circuit M2's own threshold, with its body effect, is 0.465 to 0.539 V over the four corners, and the drop from vdd to M2's drain is 0.24 to 0.36 V, at least 0.129 V under it (scratch operating points). The fast and hot crossing stays a listed case for the crossing runs.
     - rows ``s21_high`` and ``function`` at every corner, pending item ``crossings``
