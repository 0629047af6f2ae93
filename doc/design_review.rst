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
     - row ``boost`` and planted fault F2 (``tests/faults/f2_dots_reversed.patch``, boost 0.89 at tt), ``tests/test_coils.py``
   * - R4
     - Blocks characterised with their next stage attached and then cascaded count M3's and M6's input capacitance twice, so the model reads 3.7 to 5.9 dB low against a 0.5 dB row.
     - high
     - Each block is a two-port between bare ports with the bias attached and nothing downstream. S-parameters are cascaded, and each block's noise is taken at the output impedance of the chain ahead of it.
     - row ``model_gain``, the two-stage RC known-answer test in ``tests/test_model.py``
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
     - Every leaf is drawn, and ``signoff/umbar.toml`` simulates each from its extraction, so every locked row, both mismatch rows and the crossing row run on the extracted leaves at every corner. ``signoff/umbar_core.toml`` holds the ``sp`` and ``noise`` rows on the flat extraction of the whole core with ``umbar_coils`` and the ground model, so the wiring between the leaves counts. The extraction first cost 4.2 dB of S21 at slow_cold, and the chain was re-centred on it. The model's block runs and its whole chain run on the same extracted leaves.
     - every row of ``signoff/umbar.toml`` on the extracted leaves, and the rows of ``signoff/umbar_core.toml`` on the extracted core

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
     - Each peaking coil is its own subcircuit (``umbar_peak_input`` and ``umbar_peak_gain``, both of ``umbar_peak``) inside ``umbar_coils``, so the input-stage block bench takes Lp1 and the gain-stage block bench takes Lp2 (``benches/blocks.sp``). The coil test reads the new port order.
     - row ``model_gain``, ``tests/test_coils.py``
   * - P2
     - The stated block gains summed to 17.6 dB, not 19 dB, and the stand-in lost about 2 dB from tt to slow_hot. The plan's tt figure then leaves about 16.9 dB at slow_hot, under the 18 dB design target.
     - medium
     - The coils were tuned at the slow corners to 1.5 and 1.8 nH, which raised the least in-band S21 by about 1.2 dB at every corner in a scratch run (17.0 dB at slow_cold from an AC run). The budget table states gains that add up.
     - row ``s21_high`` at every corner
   * - P3
     - The headroom sums left out the resistor corners. At fast_cold R1 at -10 % with Lp1 drops 0.339 V against a threshold of 0.416 V, only 77 mV under it, and at a fast and hot crossing the drop exceeds the threshold.
     - low
     - R1 is trimmed to 51 ohm. In the built circuit M2's own threshold, with its body effect, is 0.465 to 0.539 V over the four corners, and the drop from vdd to M2's drain is 0.24 to 0.36 V, at least 0.129 V under it (scratch operating points). The fast and hot crossing stays a listed case for the crossing runs.
     - rows ``s21_high`` and ``function`` at every corner, crossings ``fast_hot_low`` and ``fast_hot_high`` of ``make crossings`` (``doc/crossings.md``)

Review of the first circuit
---------------------------

The first circuit met every binding row on its schematic at the four corners. A reviewer who had no part in it read and simulated it, and ran the crossings and a mismatch run at the slow corner, on the schematic. G1 to G3 were fixed. G4 and G5 are recorded, the first by the linearity record and the second as a caveat of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - G1
     - Every bench tied ``vss`` to node 0, which also returned both ports. With a common 50 pH and 0.1 ohm of ground, k in high gain fell to 0.20 at 6.97 GHz and S11 to -5.1 dB at tt. With 100 pH k was -0.34 and S11 +2.2 dB.
     - high
     - Every bench takes one ground model, ``benches/ground.sp``, in which each ground pin reaches node 0 through its own 0.1 nH and 0.1 ohm. The ground is split into three pins (``vss``, ``vss_gain``, ``vss_driver``), and the chain was re-centred on that model (cases S1 to S4 below).
     - every row of the ``sp``, ``noise``, ``startup`` and ``tone`` benches at every corner; the crossing ``tt_ground_double`` (0.2 nH a pin) in ``doc/crossings.md``
   * - G2
     - ff with bcs passives at 85 C gave a step of 9.85 dB at 1.32 V and 10.10 dB at 1.08 V, under the four corners' 10.38 to 11.07 dB.
     - high
     - The dump-side drains return to their own decoupled node, so the dumped current no longer comes back to ``out`` through the supply. Slot 1 is 20u against 24u for slots 2 to 4, which sets the ideal step to 13.3 dB, because in high gain the cascodes' output conductance against the peaked load takes up to 1.9 dB at ff and 85 C.
     - row ``gain_step_fast_hot`` (fast_cold at 85 C, 1.08 and 1.32 V), rows ``gain_step`` and ``gain_step_mismatch``
   * - G3
     - 20 fixed-seed samples at slow_cold gave S21 from 14.5 to 18.5 dB, and 3 samples fell under 16 dB. The step moved only 0.4 dB, so the spread came from the bias, whose replicas and beta-multiplier devices were 0.5 to 0.8 um2.
     - high
     - The beta multiplier is two cores of long devices (14u/2.1u), R_b is rppd, rsil and rhigh in series so that the corner currents stay where they were, and the replicas are 1/4 of M1 and M3 and 3/8 of M6. The stage current sigma at slow_cold fell from 7.6, 10.1 and 7.5 % to 1.8, 2.5 and 1.8 % (M1, M3, M6), and 20 samples at slow_cold now span 16.3 to 16.9 dB of S21. The power at tt rose from 17.4 to 21.3 mW.
     - row ``s21_high_mismatch_slow`` (20 samples at slow_cold)
   * - G4
     - At tt the input P1dB was about -26.6 dBm in high gain and -21.4 dBm in low gain on the schematic. In the low range M3 compresses ahead of the steering, so the low range buys only about 5 dB of compression for its step of about 13 dB.
     - medium
     - Recorded, not fixed. On the extracted leaves with the pad protection the chain's P1dB at tt is -28.1 dBm in high gain and -20.1 dBm in low gain, 8.0 dB apart for a step of 12.4 dB. The model's cascade of the blocks' own compression points lies within 0.03 dB of the chain in high gain and reads 0.7 dB high in low gain. An attenuating third range, ahead of M3, is the fix for a later version.
     - the linearity record (``make linearity``, ``doc/linearity.md``, outside CI) and the datasheet's linearity table
   * - G5
     - ``rf_in`` has no DC path and no ESD device. The pad and the gate coil float at DC on chip and sit at 0 V only through the testbench's source.
     - low
     - The PDK's 2 kV diode pair now sits at ``rf_in`` (case W5), and its leakage is the only DC path on chip. The pad and the gate coil sit at 0 V through the testbench's source, which the datasheet states.
     - every row, with the ESD devices in every bench; the datasheet's caveats

Review of the ground pins
-------------------------

Splitting the ground changed ports of ``umbar_gain``, ``umbar_driver``, ``umbar_core`` and ``umbar``, so the changed plan was reviewed before the chain was re-centred. The reviewer had no part in it and worked from the specification, the changed plan and the circuit with the pins split and nothing else changed, with reruns of the ``sp`` bench. It found the pin plan drawable, the DC levels unmoved (the grounds sit within 0.42 mV of each other at slow_cold), the bias starting at slow_cold and fast_cold, and the split better than one shared pin (k -0.48 at fast_cold with all three pins on one bond). Four faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - S1
     - The driver's plain 3 pF bypass from vdd to ``vss_driver`` resonates with the 0.1 nH bond near 9.2 GHz, and vdd follows the bond that carries the port current. k in high gain was 0.61 at fast_cold and S21 lost about 4.5 dB at 7.5 GHz. The plan had put the coupling on the substrate ground instead.
     - high
     - The plain bypass is gone from the driver. R_D hangs from its own node, fed from vdd through 20 ohm and decoupled to ``vss_driver``, so its share of M6's current closes inside the driver.
     - rows ``k_high``, ``k_low``, ``s21_high`` at every corner
   * - S2
     - With S1 fixed, S21 at slow_cold was 16.7 dB, and with ideal bonds only 17.05 dB, so the design target of 18 dB had no gain behind it.
     - medium
     - The peaking coils went from 1.5 and 1.8 nH to 2.1 and 2.4 nH, and R_D from 100 to 120 ohm, which gives 18.2 dB at slow_cold.
     - rows ``s21_high``, ``s21_high_mismatch_slow``, ``function``
   * - S3
     - Stability and S11 follow the bond closely. At tt, bonds of 0.12 nH gave k 0.40 and 0.15 nH gave k -0.09 on the circuit under review, and with S1 fixed 0.12 nH gave a low-gain S11 of -5.6 dB at fast_cold. The ``vss`` bond sits in M1's degeneration.
     - medium
     - The loop ran through vdd and the input stage's MIMs on ``vss``, not through the later stages' bulks. M2's gate MIM returns to vdd, the input decap carries 33 ohm, the driver's gate feed is split around its own MIM on ``vss_driver``, and the ``rd_top`` feed is 63 ohm. On the schematic k stayed at least 1.4 at the four corners for bonds from 0.07 to 0.15 nH, and was 1.01 at tt with 0.2 nH. It cost about 1.6 dB of S21 at slow_cold, because part of the earlier gain came from the same feedback. The chain re-centred on the extraction has 4 dB more gain, and with 0.15 nH its k is 0.78 at tt and 0.52 at fast_cold again, now through vdd tying ``vss_gain`` to ``vss``. The pad plan of V2 fixed it.
     - rows ``k_high``, ``k_low``, ``s11_high``, ``s11_low`` at every corner, rows ``k_high_package`` and ``s11_high_package``
   * - S4
     - The plan still quoted the step (10.4 to 11.1 dB) and S21 (21.8 and 17.0 dB) from before the split.
     - low
     - The architecture notes give the figures of the re-centred circuit, each with its run.
     - ``doc/architecture.md``

Review of the re-centring on the extraction
-------------------------------------------

The extraction cost 4.2 dB of S21 at slow_cold, and the chain was re-centred on it with new stage currents and sizes, which changed the budgets of the plan. A reviewer who had no part in it read the specification and the changed plan and reran the ``sp``, ``noise``, ``startup`` and ``op`` benches. The review ran after the change was simulated and before it landed. It found every row of the specification met at the four corners with the specified ground model, every RF device saturated there, M6 saturated at every crossing it ran, start-up at six corners and crossings, and the step geometry of 14.8 dB. Four faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - E1
     - The stability margin ends near 0.115 nH of bond. At fast_cold on the extraction with the fill decap, k in high gain is 1.39 at 0.10 nH, 1.14 at 0.11 nH and 0.94 at 0.12 nH (6.85 GHz, in band). The re-centring took about 0.3 off k and the extraction another 0.4.
     - high
     - Fixed with V1 and V2 below: two bonds each on ``vss`` and vdd, and the flatter band. k in high gain is at least 1.32 over the package set at every corner.
     - rows ``k_high_package`` and ``s11_high_package``
   * - E2
     - The budget gave M6 6.0 mA, M3 5.1 mA and the bias 3.6 mA. The extracted fingers at tt draw 5.14 and 4.90 mA, and the bias about 4.6 mA. The total of 20.65 mA and 24.8 mW agrees.
     - medium
     - The budget table and the size comments give the measured currents. The driver mirror was not re-trimmed, because the rows hold and the gain at slow_cold was measured at this current.
     - row ``power``; ``doc/architecture.md``
   * - E3
     - At ss with bcs passives and 85 C (1.08 V) M3 is 11 mV under its saturation voltage (Vds 0.266 V), where the first circuit had 58 mV over it. S21 is still 19.2 dB and the step 12.7 dB there.
     - low
     - Recorded with the other margins in the plan. No row is missed.
     - ``op`` bench of ``make crossings``
   * - E4
     - The plan and the netlists kept stale figures: R_L of 66 ohm, a driver feed of 63 ohm, 0.8 V on M6 and 1.6 to 3 dB taken from the step.
     - low
     - Corrected to 53 ohm, 52 ohm, 0.59 V and 1.4 to 2.9 dB.
     - ``doc/architecture.md``, ``spice/``

Review of the fill decap
------------------------

The core's spare area beside the bias block was to be filled with MIM decap, which adds 56 units of 30u (about 75 pF) from vdd to ``vss`` through a 52 ohm rppd to ``umbar_core``. A reviewer who had no part in it read the specification and the changed plan, with the fill in the schematic and the layout not yet changed, and compared every case with the same case without the fill on the extracted leaves. It found k and abs(delta) within 0.02 of the former values at the four corners with 0.07, 0.1 and 0.15 nH bonds (k at 0.15 nH rose from 0.52 to 0.56 at fast_cold), S11 in high gain at slow_cold 0.12 dB worse (-7.69 dB), S21, the step and the noise figure within 0.13 dB, start-up and supply current unchanged, no DC in the fill, and the tone bench's gain and settling unchanged at tt. The supply resonance near 0.7 GHz fell from 3.2 to 2.4 dB of peaking at fast_cold, and the ``vss`` bounce below 0.5 GHz from a supply ripple rose from -40.4 to -36.3 dB, which moves no row. A 3 ohm tie in place of the rppd gave k 0.18 at 5.36 GHz, as the plan said, and k stays above 1 down to about 10 ohm, so the rppd's process spread is inside the margin. One fault was shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - W1
     - With the fill in the schematic and not in the layout script, LVS of ``umbar_core`` fails (22 cap_cmim against 23 after parallel merging, ``vss`` one bottom plate short), and the core's ``sp`` and ``noise`` rows would run on an extraction without the fill.
     - high
     - The fill is drawn in ``layout/umbar_core.tcl`` in the same change, and LVS of the core passes.
     - LVS of ``signoff/umbar_core.toml``

Review of the drawn core
------------------------

The drawn and extracted core, with the fill decap, was read and simulated by three reviewers who had no part in it: one on the response and the package, one on independent figures, linearity and operating points, and one on the waveforms, the extraction and the layout. Every figure came from the ``sp``, ``noise``, ``startup`` and ``tone`` benches on the extracted leaves with the ground model of the time, or from a ``run.sp`` of them rerun with one change. An independent AC and noise deck reproduced every README figure within 0.001 dB at tt and slow_hot. Every RF device was saturated at the four corners in both ranges, start-up was clean at tt and slow_cold, and pad capacitance (50 to 250 fF), load capacitance (50 to 200 fF) and load resistance (35 to 75 ohm) moved no row. Seven cases were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - V1
     - High-gain S21 peaked at 29.2 dB at 4.9 GHz on the extracted core at tt and fell from 27.2 dB at 6.0 GHz to 21.8 dB at 7.5 GHz. The WLAN band under ours got 6 to 7 dB more gain than the band's upper edge, at every corner.
     - high
     - The coils were retuned to Lg 1.5 nH, Lp1 1.4 nH and Lp2 1.7 nH, and R_D raised from 62 to 75 ohm. The spread across the band is 2.7 to 2.8 dB at the four corners. The peak sits near 5.7 GHz, so the WLAN band still gets 2.8 to 3.0 dB more than the least in-band gain, and the stretch row is missed. Flattening cost 0.7 to 0.9 dB of the least in-band S21 at slow_cold, because the old coils were close to the largest gain at 7.5 GHz that the loads allow (design notes).
     - rows ``s21_high_spread`` in ``signoff/umbar.toml`` and ``signoff/umbar_core.toml``, stretch row ``s21_high_wlan``
   * - V2
     - k in high gain fell under 1 with 0.12 nH on every ground pin at fast_cold (0.936 at 6.85 GHz) and with 0.15 nH at tt (0.833). 0.2 nH on ``vss`` alone gave k 0.61 and S11 -5.3 dB at tt, 0.3 of coupling between every pair of bonds gave k 0.15 at tt, and a 2 nH supply bond gave k 0.83 at 0.5 GHz at fast_cold.
     - high
     - The pad plan puts two ``vss`` pads on both sides of ``rf_in`` and two vdd pads beside them, with the range pad between them and ``vss_gain``, and ``vss_driver`` on the next edge. ``benches/ground.sp`` models every ground and supply bond of the plan with ``ground_inductance``, ``supply_inductance`` and ``bond_coupling``. Over the package set k in high gain is at least 1.32 and S11 at most -7.25 dB at the four corners. With 0.2 nH on every ground bond k is 1.32 at tt (``tt_ground_double`` in ``doc/crossings.md``). A second supply net for the later stages was tried and not built (design notes).
     - rows ``k_high_package`` and ``s11_high_package``, crossing ``tt_ground_double``
   * - V3
     - The bias block drew 4.69 of 20.65 mA at tt, of which the replicas drew about 4.5 mA. Power was 24.8 mW at tt.
     - medium
     - Each replica is one cell of its RF device (1/16 of M1, 1/6 of M3 and M6), and the mirrors use 12u fingers. The bias block draws 2.35 mA and the supply power is 21.83 mW at tt. The design target of 20 mW is not met, because the least in-band S21 at slow_cold leaves no room to cut the stage currents (design notes).
     - row ``power``, rows ``gain_step_mismatch`` and ``s21_high_mismatch_slow``
   * - V4
     - The replicas sat 370 to 460 um from M1, M3 and M6 in two-finger cells without gate rings, and the beta multiplier's PMOS pair was two single units in different rows.
     - medium
     - The replicas are drawn like the RF cells (gate contacts at both ends, metal1 gate ring) in one row with dummies at its ends, at the corner of the bias block nearest the stages (178 to 279 um from their RF devices). The PMOS pair is a cross-coupled quad of 12u fingers.
     - LVS of ``signoff/umbar_bias.toml`` and ``signoff/umbar_core.toml``, the mismatch rows, the layout picture
   * - V5
     - The range lines cross near mid-rail, so both slot groups are half on for a few nanoseconds and the ``cascode`` node dips under M3's saturation voltage for 1 to 3 ns. At tt M6's current swings from 5.01 to 6.87 mA and down to 2.85 mA and recovers with a 14 to 15 ns tail, and a 31.6 mV baseband pulse reaches ``rf_out`` (case W6).
     - low
     - Not changed in this release. The stretch row ``toggle`` is met (README), and make-before-break steering with a stiffer feed for M6's gate is left for the next change of the gain stage.
     - stretch row ``toggle``
   * - V6
     - Size comments and review figures were stale: the driver's ``Xfeed`` (255 ohm, not 200), the drop of Lp1, the stage currents (4.90 and 5.14 mA) and case E1.
     - low
     - Corrected from runs of the circuit as it lands, and E1 gives the figures with the fill.
     - ``spice/``, this file
   * - V7
     - At tt the input P1dB was -29.3 dBm in high gain and about -20.5 dBm in low gain, and the two-tone IIP3 in high gain -19.6 dBm.
     - record
     - Recorded by the linearity record, rerun at tt on the circuit with the pad protection, and the datasheet. The gain stage's block runs now finish (case W8), so the model's cascade is there in both ranges. The attenuating third range is the later fix for the low range.
     - ``make linearity`` (``doc/linearity.md``)

Review of the pad plan and the retune
-------------------------------------

The changes for V1 to V4 (pad plan and bench model, coils, slot 1, bias replicas) were read by a reviewer who had no part in them, with the specification and the changed plan, before they were built. The reviewer built its own decks from the extracted leaves with every change in, and ran the four corners, the 32 package cases and the crossings. It found S21, S11, k and abs(delta) in both ranges, the step (12.1 to 12.3 dB, 11.5 dB at ff and 85 C), the noise figure (3.14 dB worst) and the package cases in low gain sound, and the bias replicas' noise negligible at M1's gate. Four faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - B1
     - The plan put an ``rf_out`` pad between ``vss_gain`` and ``vss_driver`` and left its bond out of the model. An ``rf_out`` bond of 0.5 nH coupled 0.3 to both neighbours gave S11 -5.91 dB at fast_cold, and 0.7 nH with 0.15 nH ground bonds gave k 0.96 at 6.06 GHz.
     - high
     - ``rf_out`` drives the mixer on the same die and has no pad. ``vss_driver`` moved to the next edge, so no ground pad of a later stage has a bond beside it. The ``rf_in`` bond belongs to the source and its coupling to the flanking ``vss`` bonds is not modelled, which is stated in ``benches/ground.sp``.
     - rows ``k_high_package`` and ``s11_high_package``; the ``rf_in`` coupling is covered by no run
   * - B2
     - The first coil set left the spread at 2.97 to 2.99 dB at the corners, 0.01 dB inside the row, and 3.04 to 3.22 dB at the 1.32 V crossings and at ff with wcs passives.
     - medium
     - The coils were retuned (Lg 1.5 nH, Lp1 1.4 nH, Lp2 1.7 nH), for 2.7 to 2.8 dB at the corners. At ff with wcs passives and 85 C the spread is still 3.00 dB at 1.08 V and 3.12 dB at 1.32 V. A smaller Lp2 or gate coil would mend it at the cost of S21 at slow_cold or S11, which are as tight, so it is listed.
     - ``s21_high_spread`` at the corners; ``fast_wcs_hot_low`` and ``fast_wcs_hot_high`` in ``doc/crossings.md``, listed in the README
   * - B3
     - The plan quoted its package figures at Lg 1.7 nH, not at the proposed 1.55 nH (k 1.19 and S11 -7.23 dB, not 1.21 and -8.06 dB), and a one-bond figure (k 0.84 at 0.5 GHz) was taken with 0.05 nH ground bonds and coupling, not as stated.
     - low
     - The plan and the notes quote the figures of the circuit as built, each with its run.
     - ``doc/architecture.md``, design notes
   * - B4
     - The stretch row ``s21_high_wlan`` is missed at every corner (3.0 to 3.2 dB with the first coil set) and up to 3.6 dB at the crossings, and the plan gave no figure.
     - low
     - Stated as missed, with its figure (2.8 to 3.0 dB after the retune), in the README and the datasheet.
     - stretch row ``s21_high_wlan``

Review of the retuned core
--------------------------

The retuned core, with the model and the datasheet, was read and simulated by reviewers who had no part in it, on the extracted leaves. They found that the margins held each stress alone but not two together, that ``rf_in`` had no protection, and that some records were stale. Each case below names the row or run that now covers it. Figures of the fixes are from the ``signoff`` runs of the circuit as it lands (README).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - W1
     - At slow_cold the worst package of the package rows (0.15 nH ground bonds, 2 nH supply bonds) took 0.85 dB of the least in-band S21, and mismatch has a sigma of 0.29 dB. Together they failed: sample 3 of the fixed-seed run gave 15.59 dB.
     - high
     - Not met. The supply damping of W2 and W5 took sample 3 from 15.44 dB (with the pad protection) to 15.77 dB, and 2 of 20 samples stay under 16 dB. A tuned first-stage load met the row on a hand-patched extraction but broke ``model_gain``, and larger coils or R_D lifted the worst sample over 16 dB but broke the spread at slow_cold or at the hot fast crossing (design notes, five recorded attempts). The row stays open with its best figure.
     - project row ``s21_high_mismatch_package`` (open in ``signoff/pending``)
   * - W2
     - With 0.2 nH on every ground bond, k in high gain was 0.930 at 8.11 GHz at fast_cold.
     - high
     - The path was the driver's damped decap, which coupled the ``vss_driver`` bond (the port's return) into vdd, and vdd reaches the input stage. With ``vss_driver`` alone at 0.1 nH k was 1.29. The driver's decap carries 45 ohm (was 30), the fill decap 15 ohm (was 52) and the gain stage's decap 4 ohm (was 30).
     - project row ``k_high_bond_double`` in ``signoff/umbar.toml`` and ``signoff/umbar_core.toml``
   * - W3
     - At ff, bcs passives and 85 C, M2's Vds was 13 and 37 mV under its saturation voltage at 1.08 and 1.32 V, because its gate sits at vdd and R1's drop grows with the current, which rises 48 % from -40 to 85 C at tt. The bias comment said that the long devices flatten the current.
     - medium
     - The spread at that crossing is held as a row. The comment in ``spice/umbar_bias.sp`` now gives the slope from the ``startup`` bench (4.78, 5.93 and 7.06 mA at -40, 27 and 85 C). M2 is still 36 mV under at 1.32 V and the load-side cascode keeps only 35 mV, so the 50 mV design target is missed there. The tuned load of W1 gave M2 294 mV but is not built.
     - project row ``s21_high_spread_fast_hot``; the ``op`` margins of every corner and crossing in ``doc/crossings.md``
   * - W4
     - The chain peaks near 5.7 GHz, so the band's least is at 7.5 GHz and the WLAN band gets 2.8 to 3.0 dB more than it. 24 coil sets did not move the peak into the band.
     - medium
     - A tuned first-stage load took the spread under 1.4 dB and the WLAN excess to 0.2 dB, but it is not built (W1). The coil comment no longer calls the response flat.
     - stretch row ``s21_high_wlan``; row ``s21_high_spread``
   * - W5
     - ``rf_in`` had no ESD device.
     - medium
     - ``umbar_esd`` puts the PDK's 2 kV diodes at ``rf_in`` and ``range``, a clamp from vdd to ``vss`` and a diode pair from ``vss`` to each later ground, in ``umbar`` and in every block wrapper. The gate coil is 1.6 nH. The datasheet has a table of the discharge paths and says that no discharge was simulated. The pad protection first took k to 1.03 over the package set (case P1 below).
     - every row, with the ESD devices in every bench; the datasheet's protection table
   * - W6
     - A range toggle swings M6's current from 5.01 to 6.87 mA and down to 2.85 mA, with a 14 to 15 ns tail, and a 31.6 mV baseband pulse reaches ``rf_out``.
     - medium
     - Not changed here. Make-before-break steering and a stiffer feed for M6 belong with the next change of the gain stage and the driver. Case V5 now gives these figures.
     - stretch row ``toggle``
   * - W7
     - At slow_hot R1, M2 and M3 give 41 % of the added noise, because the first stage gives only 9.9 dB from the source to ``load``.
     - low
     - Not changed. The tuned load of W1 raised the noise figure at slow_hot from 3.20 to 3.36 dB, so it is no cure for noise.
     - row ``nf_high``
   * - W8
     - The datasheet and the linearity record came from uncommitted sources, and the gain stage's block runs of the record stopped. The design notes quoted old crossing figures, G4 and V5 were stale, the README's step and source column were wrong, the Makefile fell back to a machine path, and tests covered one order only.
     - low
     - The records are rerun on a commit. The gain stage's block runs stopped because of a 1 F series capacitor standing for a short (design notes), now 1 nF. The stage currents come from the ``startup`` bench. The Makefile requires ``PYTHON_EXE``. New tests cover the slower rising toggle, the least at every position and the boost of an ideal transconductor against a hand-computed value with both dot orders.
     - ``doc/datasheet.md``, ``doc/linearity.md``, ``doc/crossings.md``; pytest

Review of the pad protection and the supply damping
---------------------------------------------------

The pad protection, the new damping of the fill, gain and driver decaps, and a candidate tuned first-stage load were reviewed before they were built, by a reviewer who had no part in them and worked from the specification and the changed plan. It ran the start-up at slow_cold and at ff with 85 C, the leakage, the supply impedance, k and S11 over the package set and with 0.2 nH bonds, the tone bench and the tuned load at the worst corners. Four faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - P1
     - The pad protection and the damping together leave ``s21_high_mismatch_package`` missed: 15.78 dB in sample 3 at slow_cold on the long bonds, 3 of 20 under 16 dB.
     - high
     - Listed as W1, open with its best figure.
     - project row ``s21_high_mismatch_package``
   * - P2
     - The tuned load took ``model_gain`` to 1.39 to 1.55 dB at the four corners on the patched extraction (0.5 dB allowed). Adding the core's decaps to the input stage's block wrapper took it to 0.68 dB, so most of it is the supply network that the wrappers leave out.
     - high
     - The tuned load is not built. The loop is M3's signal current on vdd through the gain stage's decap, multiplied by the tank (design notes).
     - row ``model_gain``
   * - P3
     - The new damping cannot land ahead of the layout: with the old extraction ``k_high_bond_double`` is 0.966 at fast_cold, and with the gain stage and driver from their schematics ``model_gain`` is 0.536 dB.
     - medium
     - The three resistors were redrawn and extracted before the rows were judged. DRC and LVS pass in ``umbar_gain``, ``umbar_driver`` and ``umbar_core``.
     - ``signoff/umbar_gain.toml``, ``signoff/umbar_driver.toml``, ``signoff/umbar_core.toml``
   * - P4
     - The tuned load raised the noise figure from 3.20 to 3.36 dB at slow_hot, against W7's reason for it.
     - low
     - Recorded with W7. The tuned load is not built.
     - row ``nf_high``

Found sound: the start-up error stays under 1e-8 % at slow_cold, slow_hot and ff with 85 C. The clamp leaks 14.3 uA and each diode 1.3 pA at ff, 85 C and 1.32 V. The supply impedance peaks at 5.7 ohm near 0.88 GHz with a Q of 0.77 at fast_cold with 2 nH supply bonds (0.82 with the old damping). The tone bench gives 18.8 dB at slow_cold with the range pin's ESD capacitance, and the toggle settles in 14.9 ns.

Review of the third-range plan
------------------------------

The plan for the attenuating range, the decode and the range changes (``architecture.md``, "Third range (planned)") was handed, with the specification and a schematic prototype of the plan, to a reviewer who had no part in it, before any cell was changed. The reviewer ran the prototype with the input and gain stages from their schematics and the driver and bias extracted, with the real port loads and the package model, and wrote its own transient decks for the range changes and the compression. Two faults were shown, and both are fixed in the built circuit. A later run of the built circuit with slow pin edges added case Q3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Q1
     - The line drivers that rise fast and fall slowly do not stop the cascode node from dipping. In a transient from the operating point through high, low, attenuating, high, attenuating, low and high (30 ns a window), M3's drain dips 157 mV at tt from high to low and from high to attenuating, and 85 mV the other way. At slow_hot it dips 139 mV, and M3 then sits about 60 mV under its saturation voltage for a few nanoseconds. A slot carries its share only while its gate is within a few tens of mV of vdd, and a falling line leaves that band in the first nanosecond whatever its slope. The lines rise with about 1.8 and 3 ns and fall with about 8 and 11.5 ns at tt. The landed gate lines dip 214 and 228 mV at tt, in both directions.
     - medium
     - The break is delayed rather than slowed: each driver's pull-down is a stack whose lower device waits for an RC copy of the input (rhigh of about 53 kohm on a 5u by 5u gate). The reviewer's patch, an AND of the input and a delayed copy, took the dip to 8 to 12 mV; the stack gives 9.1 mV at tt on the extraction.
     - rows ``range_change_dip`` and ``range_change_gain_out`` (bench ``steering``), ``toggle`` and ``toggle_window`` (bench ``tone``), at every corner
   * - Q2
     - The attenuating range compresses by more than 1 dB at -10 dBm of available input at three of six corners: 1.30 dB at slow_hot (P1dB about -11.2 dBm), 1.32 dB at ff with bcs passives, 85 C and 1.08 V, and 1.01 dB at slow_cold. At tt it is 0.79 dB (P1dB about -9.0 dBm, where the plan estimated -7 dBm). The compression is behind the input stage: 0.13 dB at the gain stage's input and 1.03 dB at ``gain_out`` at slow_hot. M3's gate swing does not depend on the steering (0.19 V peak at slow_hot), and the compression grows as M3's saturation margin shrinks (76 mV at slow_hot).
     - high
     - Not fixed at M3. The gate coil (1.8 nH) and Lp2 (1.5 nH) retuned for the switches on the extraction, and the compression at -10 dBm is 0.57 dB at tt and 0.93 dB at slow_hot, the worst corner. At the crossing of ff with bcs passives, 85 C and 1.08 V, which the row's four corners leave out, it is 1.03 dB (bench ``compression``, one run outside CI).
     - row ``compression_attenuate`` (bench ``compression``) at every corner
   * - Q3
     - With a 1 us edge on ``attenuate``, high to attenuating breaks before it makes: M3's drain dips 63.1 mV at tt on the extracted leaves.
     - low
     - Not changed. The documents name the 0.1 ns edges.
     - runs outside CI (design notes)

Found sound on the prototype: every RF device saturated in all four pin states at the four corners (least M3 76 mV at slow_hot, M6 55 mV at ff, bcs passives, 85 C and 1.08 V), with M2 at -13 and -37 mV at the ff and bcs crossings, about as on the landed circuit (``doc/crossings.md``). ``gain_out`` sits 22 to 51 mV under vdd in high gain and 6 to 13 mV in the other ranges. The decode gives every range of the truth table. The step from high to low is 12.0 to 12.9 dB over the corners, crossings, package cases and 20 mismatch samples at slow_hot, and the step to the attenuating range 10.4 to 13.8 dB. k stays at least 1.26 in high gain, 5.19 in low gain and 22.7 in the attenuating range over the package set and with 0.2 nH ground bonds, S11 is at most -6.45, -8.14 and -13.14 dB, and the bias starts with attenuate high at slow_cold and fast_cold. Not run: the extracted input and gain stages, the crossings of slow devices with bcs passives and of fast devices with wcs passives, mismatch at other corners, and the planned tone bench.

The review did not see the model's agreement. On the built circuit the parallel gain-stage load takes row ``model_gain`` to 0.60 dB at slow_hot in the low range, and the row is open with its recorded attempts (design notes, "Model agreement with the parallel gain load").
