# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from scratch block benches at the corner named unless a run is cited.

## Gain stage and driver

- **Gain stage far under its budget.** M3 at 48u and 83 uA/um gave gm/Id of only about 6, so with I R_L capped at 0.3 V the stage reached about +2 dB at 7.5 GHz, not +5.5 dB. M3 and M6 were widened to 128u (31 uA/um), which gave the best gain from the input stage's output resistance. The chain still falls short of its budget, see the gain budget entry below.
- **Gate resistance of the RF model.** The kit's RF MOS model puts about 40 ohm in series with the gate of every instance, whatever its finger count. That cost about 1 dB a stage. M3 and M6 are split into eight cells of 16u each.
- **Step only 9.9 dB.** The damped decap left the supply impedance resistive, about 5 ohm in band, which adds the same term at `out` in both ranges. A plain MIM bypass next to the damped one, with 30 ohm of damping, brought the step to 11.6 dB.
- **Slow range toggle (21 ns).** The range pin drove its gate line's MIM through 1.1 kohm and sat near mid-rail, so the inverter switched late. A 4 kohm feed, a 0.8 pF bypass and a stronger inverter bring the settling to 13 to 18 ns.
- **M3 near triode at slow_cold.** With 12u cascodes M3's Vds was 0.36 V and its output conductance cost about 1 dB. The cascodes are 24u, which leaves 100 mV of margin for 0.16 dB of gain.
- **Replica finger width.** A single 1.5u replica finger copied a 4u-finger M3 at 4.65 mA instead of 4 mA (narrow-width effect). Every RF finger is now as wide as its replica's single finger.

## Input stage and coils

- **Gate resistance of the RF model.** One 48-finger M1 carried about 41 ohm of gate resistance, because the RF model adds a fixed offset to every instance. The stage then gave an NF of 5.5 dB and lost 0.8 dB. M1 is split into 16 cells and M2 into 8.
- **Stage current low with a plain diode replica.** The replica sat at Vds = Vgs and M1 drew 5.4 mA instead of 6 mA. Cascoding the replica with a copy of M2 gives 6.3 to 6.5 mA.
- **R1 too close to M2's threshold.** R1 of 64 to 75 ohm came within 10 mV of M2's Vth at tt. The 0.1 V rule binds at slow_hot, so R1 is 55 ohm.
- **Stage gain short at 7.5 GHz.** The first coils (Lg 2 nH, Ls 100 pH, L_sec 300 pH) matched to -15 dB but gave only +3 dB at 7.5 GHz. Less degeneration (Lg 1.8 nH, Ls 50 pH, L_sec 200 pH) trades S11 for -10.8 dB and +0.9 dB of gain. The stage still gives +4.4 dB against a budget of +7 dB, which led to the peaking coils.

## Bias

- **PMOS mirror too weak.** At 8u/1u it needed 0.94 V of Vsg and gave 98 uA a branch with no headroom at 1.08 V. It is 24u/1u.
- **Loop started on leakage.** Without its start-up the loop still started at tt, slow_hot and fast_cold, because the wide side amplifies off-current. That would hide planted fault F1. An rhigh clamp on the NMOS gate line and a smaller reference W/L fixed it. A clamp of about 80 kohm was too strong and stopped the loop even with the start-up.
- **Replica ratio off.** Narrow replica fingers copied 7 % high for M1 and 15 % high for M3 and M6. The replicas are trimmed.
- **Flatness over corners.** A 10u/1u reference lost 12 % of M1's gm R at slow_cold. A 2u/0.3u reference with K = 8 is flattest.
- **Start-up that only acts on a rising supply.** The first start-up was coupled through a MIM from vdd. In the S-parameter and noise benches the operating point is found with the supply already up, and the loop stayed off (0.33 mA for the whole amplifier). The start-up is static now, see the bias entry in the architecture.
- **Parameter named LN.** A `.param` named `LN` clashes with ngspice's `ln()` function.

## Whole amplifier

- **Gain short of the budget.** With every stage at its headroom limit, the first whole-amplifier run at tt gave S21 of 10.4 dB at 7.5 GHz and 12.4 dB at 6.75 GHz, against the row's 16 dB. Two shunt-peaking coils in series with R1 and R_L (Q = 10) raise it to about 21.8 dB at 7.5 GHz. The change was reviewed before it was built (`design_review.rst`).
- **S21 lowest at slow_cold.** The constant-gm bias holds gm R within about 10 %, but it runs the stages 37 % under their typical current at slow_cold, and there S21 fell to 15.7 dB at 7.5 GHz with peaking coils of 1.2 and 1.5 nH. Raising them to 1.5 and 1.8 nH gives about 17 dB there. Shorter beta-multiplier devices cut the current drop to about 31 % but cost 4 % more gm R at slow_hot, the noise corner, so they were not taken.
- **Range step under 12.04 dB.** The step was 10.4 to 11.1 dB over the corners and 10.5 dB at worst in the mismatch run, against 10 to 14 dB. Moving the dump-side drains onto their own decoupled node gave only 0.2 to 0.3 dB then, so it was not built at first. It was built with the ground pins, see below.
- **S-parameter bench with `save none`.** ngspice then reports no data for the `.sp` analysis. The bench saves the default vectors.

## Ground pins

Figures are from `signoff sim` runs of the `sp` bench, or from reruns of its `run.sp` with one change, all on the schematic with the board ground model of `benches/ground.sp`.

- **One ground pin oscillates.** With `vss` returned through 0.1 nH and 0.1 ohm, k in high gain was -0.34 and S11 +2.2 dB at tt, because the input stage, the gain stage and the driver shared the bond. The ground is split into `vss` (substrate, input stage, bias), `vss_gain` and `vss_driver`.
- **Input stage off the substrate ground.** With the input stage on a pin of its own and the gain stage on the substrate ground, S11 was -4.7 dB at tt, because M1's bulk then bounced with M3's current. The input stage stays on `vss` with every bulk.
- **Decaps on the wrong ground.** Moving the gain stage's decap from `vss_gain` to `vss` took k to -0.79 at tt. Every stage closes its supply loop through decap on its own ground.
- **Driver bypass on the port's ground bond.** The plain 3 pF bypass from vdd to `vss_driver` made vdd follow the bond that carries the port current, and it resonated with that bond near 9.2 GHz. It cost about 4.5 dB of S21 at 7.5 GHz and gave k 0.61 at fast_cold. R_D now hangs from its own node `rd_top`, fed from vdd through 20 ohm and decoupled to `vss_driver`. Putting 3 pF of bypass back into the final circuit costs 2.1 dB and takes k to 1.13 at fast_cold.
- **Step lost to the dumped current.** With the dump-side drains on vdd, the low-gain current came back to `out` through the supply impedance. The dump node `dump` is fed from vdd through 30 ohm and decoupled to `vss_gain`. It is worth 0.7 to 1.1 dB of step and keeps the low-gain S11 at -13.7 dB at tt instead of -9.0 dB.
- **S21 short at slow_cold.** After the two fixes above S21 was 16.7 dB at slow_cold, peaking near 5 GHz and 2.4 dB lower at 7.5 GHz. The peaking coils went to 2.1 and 2.4 nH and R_D from 80 to 120 ohm, for 18.2 dB. The larger Lp1 adds about 15 mV to R1's drop.
- **Step falls at fast and hot.** In high gain the four cascodes' output conductance works against the peaked load, and the cascode node takes some of M3's current. The step was 10.2 dB at ff, 85 C and 1.32 V even with ideal ground and supply, and a flat 12.3 dB with Lp2 removed. Slot 1 is 20u against 24u for the others, which sets the ideal step to 13.3 dB and gives 11.4 to 12.8 dB.
- **Match centred too high.** S11 was worst at 6 GHz (-8.2 dB). Lg went from 1.8 to 2.0 nH, which costs about 0.2 dB of S21.

## Bias matching

Figures are from a scratch operating-point deck built like the `sp` bench (its supply current agreed with the `startup` bench within 0.01 mA) and from `signoff sim ... sp --corner slow_cold --samples 20`.

- **Too little power for matching by current alone.** At slow_cold the stage currents had a sigma of 7.6 %, 10.1 % and 7.5 % (M1, M3, M6). The beta pair gave about 5 % and each replica 4 to 6 %. Paralleling short copies would have gone well past 22 mW. The beta pair is now long (14u/2.1u, which costs no current) in two cores, and the replicas are 1/4 of M1 and M3 and 3/8 of M6. The sigmas are 1.8 %, 2.5 % and 1.8 %, of which 1.2 to 1.5 % comes from the RF devices themselves.
- **Long beta devices moved the corner currents.** Devices of 10u/1.5u to 20u/3u moved the stage currents by +11 % at slow_hot and -11 to -13 % at fast_cold, and no W/L or K undid it. R_b is split into rppd, rsil and rhigh in series: rsil adds the missing temperature slope and rhigh the process spread, which brings every corner within 1.3 % of before.
- **Start-up that never let go.** With the sense device still 0.3 um long against a 2.1 um diode, the start-up stayed on and slow_cold ran 11 % high. The sense device has the diode's length.
- **PMOS pair.** The 24u/1u reference pair alone gave 1.3 % of current sigma, because a 1 % ratio error moves I_ref by 1.2 %. Units of 48u/2u fixed it but moved slow_hot by -3 %, so a second core averages the pair instead.
- **Line time constants.** The stronger replicas shortened the bias line time constants about tenfold. A series rppd on each line (600, 820 and 770 ohm) restores them with the 2.4 pF decaps. The bleeders sit on the replica side, so the series rppd carries no DC.
- **Loop started on leakage without its start-up at slow_hot.** The larger cores leak more at 85 C, and planted fault F1 was no longer caught there. Both clamps are stronger (98 kohm on the NMOS line, 325 kohm on the PMOS line), and R_b was retrimmed for the 4 % that they take.

## Crossings

Figures are from `make crossings` (`doc/crossings.md`, commit b73dc2a): `sp`, `noise` and `startup` on the extracted leaves at the four corners and at the crossings that they leave out, and the saturation margins of the `op` bench on the schematic in both ranges. The design target is 50 mV of Vds over the saturation voltage for every RF device, and these cases miss it.

- **M2 with fast devices and heat.** M2's gate sits at vdd, and the constant-gm bias raises the current with temperature, so R1's drop with Lp1 grows past M2's threshold. M2 is 13 and 36 mV under its saturation voltage at ff, bcs passives and 85 C at 1.08 and 1.32 V, and 26 and 5 mV over it with wcs passives. The load-side cascode of slot 1 keeps 50 and 35 mV at the bcs crossings in high gain. Every row holds there (S21 19.8 and 22.3 dB, step 11.7 dB, spread 2.71 and 2.97 dB). The ranges give the same margins within 0.1 mV, except the gain stage's cascodes.
- **M3 and M1 with slow devices, bcs passives and heat.** M3 is 6 mV under its saturation voltage in high gain and 1 mV under it in low gain at ss, bcs passives, 85 C and 1.08 V, and M1 keeps 29 mV. S21 is 19.2 dB and the step 12.1 dB there.
- **Spread with fast devices, wcs passives and heat.** The spread across the band is 3.00 dB at 1.08 V and 3.12 dB at 1.32 V, over the 3 dB that the row holds at the corners and at the bcs crossing.
- **Power with fast devices and heat.** The supply power is 26.1 mW at ff, bcs passives, 85 C and 1.08 V, 35.8 mW at 1.32 V, and 26.5 mW with wcs passives at 1.32 V. The specification sets power at typical only (21.8 mW), so the `power` row, which `signoff sim` judges at every crossing it is given, is missed there without a limit being broken.
- **Bond of 0.2 nH a pin.** At tt k in high gain is 1.47 and S11 -7.6 dB. The project row `k_high_bond_double` holds k at every corner with 0.2 nH bonds (least 1.10, at fast_cold).

## Layout

Each entry was met while drawing a leaf with its Magic script and checking it with its own configuration (`signoff run signoff/umbar_LEAF.toml`).

- **Resistor guard rings.** With the generator's guard ring, the EXTBlock layer copied from pSD covered the ring's contacts and DRC failed Rppd.c. Every resistor is drawn with `guard 0 bar 0`, and `layout/markers.py` adds EXTBlock (and nSD on rhigh) after `gds write`.
- **Enclosure of stacked vias.** Via3 and Via4 painted in the same box as their metal lacked the 0.045 um enclosure (V4.c1, M4.c1), because Magic's contact area gives its metal only 5 nm. Metal4 is drawn wider than the vias first.
- **Wide Metal5 spacing.** A wide Metal5 sheet 0.5 um from the `vdd` stripe failed M5.f (0.6 um between wide Metal5 shapes). The sheet leaves 0.75 um.
- **Metal2 near the gate bars.** At 100 % via coverage the generator's metal2 strips of the 24u/1u, 14u/2.1u and trim devices end 0.10 to 0.15 um from the gate bars (M2.b). They are drawn with `viasrc 90 viadrn 90`. The start-up devices (0.5u/20u, 1u/0.5u, 1u/2.1u) take no generator vias at all and get via pads from the script. `botc 0` gave pSD.i and pSD.j errors instead.
- **Wide metal1 beside a guard ring.** Plates and rails over or next to a guard ring made it wide where it runs 0.185 um from the gate ring (M1.e, 0.22 um for wide metal1). Rings are tied through narrow stubs, and plates stay 0.9 um away.
- **MIM and via spacing.** A via4 on the coupling MIM's bottom plate sat 0.25 um from the MIM (MIM.i). The gate via stack moved 1.9 um outside it. TopMetal1 over a TopVia1 needs more than 0.3 um of overlap (TV1.d).
- **Small pads.** Isolated 0.2 um metal2 pads on the inverter gates and the one-finger dummies were under the minimum area (M2.d). They are widened sideways, and the dummies have two fingers.
- **Half-grid coordinates.** Taking the centre of a label box put vias on a half-grid. The scripts start from the box's lower-left corner, and Tcl divisions are written with a real divisor.
- **LVS short in the resistor row.** The stub from a vertical resistor's bottom terminal ran over the via stack of its top terminal. Bottom ends step sideways on metal2 first.
- **Capacitance on the cascode node.** With full-length metal2 source and drain strips side by side, the gain stage's `cascode` node carried 136 fF. `viadrn +45 viasrc -45` puts source and drain metal2 on opposite halves of each finger, which brought it to 90 fF.
- **Gain lost to extraction.** With every leaf extracted, S21 at slow_cold and 7.5 GHz fell from 16.7 to 12.4 dB and S11 from -11.0 to -6.2 dB. The extraction writes every RF finger as its own device with more gate capacitance, and the drawn wiring adds 90 to 100 fF to `gate`, `cascode` and `dump` in the gain stage, against 10 to 20 fF of estimated wire load. A scan of the coils alone recovered 0.5 dB.
- **Chain tilted by the driver's gate load.** On the extraction S21 was 19.2 dB at 6 GHz but 12.4 dB at 7.5 GHz at slow_cold. M6's input capacitance with its Miller part, the coupling MIM's bottom plate (56 fF) and 20 fF of gate-drain wiring pulled the peak set by Lp2 down near 5 GHz. The coupling MIMs were halved (+1.4 dB), M6 went from 128u to 96u with more current (+1.4 dB, 5.1 mA measured at tt against the 6 mA aimed at), M3 from 128u to 96u (+0.5 dB) and then to about 5 mA with R_L at 53 ohm (+1.6 dB), and Lg from 2.0 to 1.7 nH (+0.5 dB, S11 from -6.7 to -8.1 dB). S21 at slow_cold is 17.5 dB.
- **Bottom plate on the other side.** Swapping the coupling MIM's plates did not help, because at RF both sides of a 1.5 to 3 pF MIM are the same node. A run with the plate swapped lost 0.1 dB.
- **Driver feed and short bonds.** With the `rd_top` feed at 42 ohm, k was 1.18 near 0.7 GHz at fast_cold with 0.07 nH bonds. A 52 ohm feed with R_D at 62 ohm gives 1.41.
- **Longer bonds no longer stable.** With 0.15 nH bonds the re-centred extraction has k 0.78 at tt and 0.52 at fast_cold near 7 GHz, and the reverse gain rises 6 dB an octave, as through an inductance. The input sees the later stages only through the `vss` bounce at M1's source: with an ideal `vss` bond the reverse gain at 7 GHz falls from -32 to -54 dB. The bounce comes mostly from `vss_gain` through vdd. The gain stage's plain bypass ties vdd to `vss_gain`, and the input stage's decap and the bias block tie vdd to `vss`, so 1 V on the `vss_gain` bond puts 0.90 V on `vss` (0.24 V from `vss_driver`). The driver's wiring and junctions to the substrate and its gate feed's link into the bias line each add about 1 dB. Edits of the extracted netlist did not reach k of 1.2 at fast_cold: the driver feed at 2 kohm with the driver decap removed gave 0.75, and 10 pF with 20 ohm from `vss_gain` to `vss` then 0.95, limited by the gain peak near 5 GHz. Damping the input decap harder, moving it to `vss_gain`, putting M2's gate MIM or the gain bypass on `vss`, or a MIM between two ground pins made k worse. A fix has to cut the vdd link between `vss_gain` and `vss` and lower the 5 GHz peak. It is an open item.
- **Fill decap through a small resistor.** The spare area beside the bias block was to hold MIM decap from vdd to `vss`. With an ideal 60 pF tied through 3 ohm, k in high gain fell to 0.18 at fast_cold with the specified bonds, and through 1 ohm to -0.47, because a stiff vdd to `vss` tie carries the later stages' load currents into M1's ground bond. Through 10, 20, 30, 50 and 100 ohm k was 1.05, 1.34, 1.38, 1.41 and 1.42 (1.42 without it), and with 0.15 nH bonds 50 ohm lifted k from 0.52 to 0.56. These were `sp` runs at fast_cold on the extracted leaves with an ideal R and C in `umbar_core`. The fill is 56 units of 30u through a 52 ohm rppd, and it gave k 1.41 there and 1.39 on the core's extraction.
- **Tone bench too slow on the extraction.** The first `tone` bench did not finish in 30 minutes at tt on the extracted leaves. Its 5 ps time-point pulses put a breakpoint every 5 ps, and ngspice cut each interval into about four steps, so the 160 ns window took about 1.1 ps steps. Without the pulses, gear's own step control took 5.7 ps steps but read the gain 0.6 dB low, because gear damps a tone sampled 26 times a period. The tone bench now runs the trapezoidal method under its own step control, which read the gain within 0.05 dB of the AC analysis in a third of the time, and its window was 110 ns long. Later CI took 28 minutes on eight cores, against 14 minutes when it last landed, most of it the four tone runs of about 15 minutes each. A tone run at tt without the fill decap took as long, so the fill is not the cause. The tone is steady 2 ns after it starts, so the first toggle moved 15 ns earlier, and the window is 95 ns. At slow_cold that read the gain 20.516 against 20.518 dB and the settling 15.53 against 15.63 ns, in 14 % fewer steps. A looser reltol of 1e-3 for the tone alone let ngspice step over the tone at its 1 ns limit and read the gain as 0.6 dB, so the tone keeps 1e-4. The sign-off configurations now also run side by side. Run times here depend on what else the machine runs, which was not recorded for the runs above: a later `.ci/run` on a clean clone of 48ebc08, with the same figures, took 7 minutes, and the tone run at tt then took 230 s with the fill and 227 s without it, run side by side (`signoff sim signoff/umbar.toml tone --corner tt --samples 0`).

## Model

Figures are from the `model` bench (`signoff sim signoff/umbar.toml model --corner C`) on the extracted leaves, and from reruns of its decks with one change.

- **Operating point behind a series capacitor.** The gain stage's input is a coupling MIM, and the first block noise bench fed it through the series C that realises the input stage's output impedance (185 - 3.9j ohm at slow_cold). Node `in` then floated at DC, ngspice found its operating point only through gmin stepping, and the gain stage came out at 14 mA instead of 6 mA with `gain_out` at 0.48 V. Its noise figure in the low range read 9.27 dB, against 8.42 dB with the same source impedance drawn as R parallel C, and the model's NF was 0.56 dB over the chain's at slow_cold. A silent 1 Gohm resistor holds the node at 0 V, as the `sp` port does, and the error fell to 0.24 dB.
- **Gain read low through the shared bonds.** The model reads S21 at 6.75 GHz 0.14 to 0.42 dB under the chain, most at fast_cold. With the supply bond and every ground bond made ideal in all decks, the error at fast_cold fell to 0.06 dB, and with only the supply or only the grounds made ideal it was still 0.48 and 0.42 dB, with the model then reading high in the high range. The rest is the chain's coupling through the shared bonds, which no cascade of two-ports holds, and it is the same path that limits k with longer bonds (`crossing-ground-bond`). Adding the fill decap to every block bench made the error worse (0.54 dB at fast_cold), so the blocks keep the bench supply alone.
- **Noise analysis at one frequency.** ngspice makes no integrated-noise plot for a one-point noise analysis, so the spectra stay the current plot and `setplot noise3` failed after the second range. The model writes each spectrum right after its analysis.

## Linearity

Figures are from `make linearity` (`doc/linearity.md`) on the extracted leaves.

- **Model's compression optimistic in low gain.** In the record of the circuit before the retune, the cascade of the blocks' own P1dB agreed with the chain within 0.2 dB in high gain, but read 0.4 to 1.0 dB high in low gain, most at slow_cold. On the retuned circuit it read 0.38 dB high in low gain at slow_hot, the one corner with a cascade then. With the pad protection and the gain stage's block runs mended it reads 0.69 dB high in low gain and 0.03 dB low in high gain at tt (commit b73dc2a). The chain's bias shifts more under drive in low gain (0.73 dB of recovery at slow_cold, against at most 0.25 dB for a block alone), so the shared bias and supply are the likely cause. This was not confirmed, and the record gives both figures.
- **Tone from a B source sets no time step.** Without a cap on the step, ngspice took 11 ps steps and the P1dB read 0.5 dB high. The linearity benches cap the step at 5 ps, and a rerun at tt with 2.5 ps moved P1dB and IIP3 by 0.07 dB.
- **Points after a rejected step.** ngspice writes bursts of points a few femtoseconds apart whose values scatter by about 1e-4 V, and a cubic spline through them swung by 0.18 V and showed a false 4 dB drift. Points closer than 0.1 ps are dropped, and a step that drifts by more than 0.1 dB is an error.
- **A 2e-17 H source element.** The model realises a purely real source with a vanishing series inductor, which is harmless in AC but held a transient to 3 ps steps. The linearity benches write 0 H in its place.
- **Gain-stage block runs stopped at tt and slow_cold.** Every gain-stage block run of the linearity record at tt and slow_cold stopped with "timestep too small", first at node `range` and, once the range pad carried its ESD diodes, at node `source_l` between the source's series inductor and its series capacitor. An unused series capacitor was 1 F, whose companion conductance under trapezoidal integration swamps the matrix. A rerun of the failing tt case with 1 nF finished all 80 ns, and with Gear integration in place of trapezoidal it stopped at 2.3 ns. The unused capacitor is now 1 nF (24 mohm at the tone).

## Band and package

Figures are from `sp` runs on the extracted leaves, with one change each unless stated.

- **Peak under the band.** With Lp1 at 2.1 nH and Lp2 at 2.9 nH the high-gain S21 peaked at 4.9 GHz and fell 5.4 dB across the band at tt. Those coils gave close to the largest S21 at 7.5 GHz that the loads allow: with R1 in series with the coil, raising the resonance into the band lowers the impedance at 7.5 GHz, so smaller coils flatten the band by taking gain off its lower half, not by adding any at its top. No coil pair flattened the band without costing 0.7 to 0.9 dB of the least in-band S21 at slow_cold. A smaller gate coil tilts the gain upwards at the price of S11. We took Lg 1.5 nH, Lp1 1.4 nH and Lp2 1.7 nH, and R_D went from 62 to 75 ohm to buy back 0.4 dB at slow_cold. The WLAN band still gets 2.8 to 3.0 dB more gain than the least in-band gain, because the peak stays near 5.7 GHz.
- **Step at the limit with a flatter load.** The flatter gain-stage load leaves less of the cascodes' output-conductance loss in high gain, so the step rose to 13.8 dB at slow_cold and 14.1 dB at fast_cold with 0.15 nH bonds. Slot 1 went from 16u to 20u, which sets the ideal step to 13.3 dB.
- **A notch on the fifth finger.** With slot 1 at five fingers, its 0.8 um gate riser on metal2 left 10 nm gaps to the generator's gate stubs on both sides (M2.b). The riser is 0.82 um wide and meets the stubs.
- **One ground bond on `vss` is M1's degeneration.** At fast_cold with 0.15 nH bonds k in high gain fell to 0.80 near 7.5 GHz and S11 to -5.4 dB, because the bond adds to Ls and the secondary and moves both the match and the feedback. Two `vss` bonds on both sides of `rf_in` halve it, and k became 1.63.
- **A second supply net made a new mode.** With the gain stage and the driver on a `vdd_out` net of their own, k at tt fell to 1.20 at 12.9 GHz with the default bonds and to -0.38 at 11.7 GHz with 0.15 nH. Making the `vss` bond ideal brought k to 7.6, so the path still ends in M1's source, through the bulks and substrate terminals on `vss`, and the single vdd net with its damped decaps held it better. The split was not built.
- **Long supply bond at low frequency.** With one 2 nH supply bond, two 0.05 nH `vss` bonds and 0.3 of coupling, k in high gain fell to 0.84 near 0.5 GHz at fast_cold (1.07 with 0.1 nH ground bonds and no coupling), where S11 is about -0.1 dB and any supply feedback counts. A 15 ohm fill rppd raised it only to 1.04 and cost S11, so vdd got a second bond instead, and k is at least 1.2 over the package set.
- **Pad orders with vdd beside `vss_gain`.** Orders that separated the later grounds by a vdd pad (for example vss, rf_in, vss, vdd, vss_gain, vdd, vss_driver) kept k above 1.5 but took S11 to -4.4 dB (fast_cold, 0.15 nH, 0.5 nH, coupling 0.3). The plan keeps both vdd pads beside the input's ground and the range pad between them and `vss_gain`.

## Bias power

- **Replica size.** With each replica one cell of its RF device, the replicas draw 0.37, 0.81 and 0.88 mA at the RF devices' current density, and the beta multiplier 0.27 mA, so the bias block takes 2.35 mA at tt (4.69 mA before). The supply power is 21.8 mW at tt. The design target of 20 mW is not met: it needs about 1.7 mA less in the stages, and the least in-band S21 at slow_cold (17.1 dB nominal, 16.4 dB in the worst mismatch sample) leaves no room for it.
- **Wide PMOS fingers lose current.** A gain mirror of 22 fingers with a 25.3u trim gave M3 4.72 mA instead of 4.90 mA, because the trim carried 40 uA against 33.6 uA for a 12u finger. In the kit's model a single finger gains little current per um above about 15u (24u/1u gives only 7 % more than 12u/1u, and 30u less). Every PMOS finger is 12u or narrower.
- **Schematic 1.8 % high.** The schematic bias ran the stage currents 1.8 % over the extraction (M1 6.03 against 5.92 mA), because the rsil model adds an end resistance to every instance and the layout draws R_b's rsil as four segments. The schematic writes the four segments, and the two agree within 0.02 %.
- **Trim too small for generator vias.** The 1.3u gain trim drawn with 90 % via coverage gave eight M2.b errors between its strips' metal2 and the gate bars. It is drawn without generator vias, like the start-up devices.
- **F1 after the redraw.** The planted start-up fault no longer applied to the new unit list, so its patch was regenerated with the same change. It still takes the start-up error to 100 % at tt.

## Protection and stresses together

Figures are from `signoff sim` on the extracted leaves unless a note names the schematic.

- **The `rf_in` vdd diode brought the supply resonance in.** With the pad protection in, k in high gain fell from 1.32 to 1.03 at fast_cold over the package set (2 nH supply bonds, 0.05 nH ground bonds, 0.3 coupling), near 0.58 GHz where S11 is -0.1 dB. Without the `rf_in` diodes it was 1.33, and without the clamp, the range diodes or the ground pairs it stayed at 1.03. With the vdd diode on an ideal supply it was 1.33, so the path is vdd ripple through the diode's junction. The fill decap, which damps that resonance, went from 52 to 15 ohm.
- **Driver decap and the port's ground bond.** With 0.2 nH on every ground bond k was 0.92 near 7.9 GHz at fast_cold. `vss_driver` alone at 0.1 nH gave 1.29, and the driver's decap removed gave 1.27, because that decap couples the bond that carries the port current into vdd, which reaches the input stage. The bulks and resistor bodies of the later stages were not the path (moving them to their own grounds changed k by under 0.02). The decap's damping went from 30 to 45 ohm. More tilts the band, and the spread at ff, 85 C and 1.32 V then passes 3 dB.
- **Settings that traded one row for another.** A 10 ohm fill held the package set (k 1.32) but left 0.96 with 0.2 nH bonds, and 5 or 3 ohm made a mode near 5.5 GHz (0.82 and 0.63). Removing the driver's decap, or returning it to `vss`, took S11 to -5.3 and -4.4 dB with 0.2 nH bonds. A grid of 108 settings of fill and driver damping found none that held k with 0.2 nH bonds, S11 with 0.15 nH bonds and the hot fast spread together, until the gain stage's decap went from 30 to 4 ohm, which gave back 0.3 to 0.8 dB of S11 at 0.15 nH at almost no cost in k.
- **Model decks without the pad protection.** The model writes its own decks from the netlists, and it did not read `spice/umbar_esd.sp`, so the chain deck stopped on an unknown subcircuit. It now reads it with the coils and the core.

## Gain at slow_cold on the long bonds

The row `s21_high_mismatch_package` asks for 16 dB of least in-band S21 in every one of 20 mismatch samples at slow_cold with 0.15 nH ground and 2 nH supply bonds. It is missed, and these are its recorded attempts. Figures are from sample 3, the worst, unless a note says otherwise. "Extraction, patched" means the extracted leaf with the changed resistors written into its netlist by hand, not a new extraction.

1. **Pad protection with the old damping (landed before the change below).** 15.44 dB, 12 of 20 samples under 16 dB.
2. **Supply damping (landed).** With the fill decap at 15 ohm and the driver and gain decaps at 45 and 4 ohm, 15.77 dB, 2 of 20 under 16 dB. This is the best figure of the landed circuit.
3. **Tuned first-stage load.** R1 cut to 10 ohm in series with Lp1 (1.3 nH), a 200 ohm rppd from vdd to `load` across them, gate coil 1.9 nH and Ldegen 90 pH. The row was met (16.83 dB least, extraction patched), the spread fell to 1.4 dB, and M2 kept 294 mV over its saturation voltage at ff, 85 C. It took the model's `model_gain` to 0.91 dB at slow_cold on the schematic leaf and 1.39 to 1.55 dB at the four corners on the patched extraction, against 0.5 dB. The cause is a loop through vdd: the gain stage ties vdd to `vss_gain` through its decap and bypass, so vdd carries M3's signal current, and the tank hangs from vdd and multiplies it at `load`. With an ideal vdd the chain and the cascade agreed within 0.02 dB. Feeding the tank from a supply node of its own overshot (-0.85 to -1.48 dB). The noise figure rose from 3.20 to 3.36 dB at slow_hot.
4. **The same tank with R1 at 15 or 20 ohm.** At 15 ohm, with the fill decap added to every block wrapper, `model_gain` was 0.39 to 0.50 dB on the schematic leaf but 0.67 to 0.76 dB on the patched extraction, and the row was 16.16 dB. At 20 ohm `model_gain` was 0.43 dB but the row fell to 15.61 dB.
5. **Coils and R_D on the landed circuit, sample 3 alone.** Lp1 1.6 nH gave 16.10 dB and Lp2 1.9 nH 16.09 dB, but the spread of the same run rose to 3.24 and 3.12 dB. R_D at 95 ohm gave 16.08 dB, but the spread at ff, 85 C and 1.32 V went to 3.04 dB and k with 0.2 nH ground bonds at fast_cold fell to 1.01 (0.97 at 105 ohm). The other 19 samples were not run with these changes.

Each lever that raises the least in-band gain at slow_cold costs another row by about as much, because the band's least is at 7.5 GHz and the peak near 5.7 GHz. The tank removes that tilt, and it is the way on once the stages no longer share a signal path through vdd.

## Third range

The attenuating range, the decode and the range changes of W6 were first worked out with `signoff sim` runs at the package model's defaults: trials with the switches or ideal elements added at the top of `umbar` around the extracted leaves, then a prototype with `umbar_input` and `umbar_gain` from their schematics. The built circuit was then tuned on the extracted leaves. Each figure below is compared with a run of the same kind.

- **A shunt on the input stage's load compresses well but costs the high range.** With its output shorted, the input stage's own P1dB at tt rose from -10.6 to -3.9 dBm (block linearity bench, 2 ohm load), so its compression is on the output side. A shunt from `load` to `vss` (a 32u switch and a 1 pF MIM, about 20 ohm on) gave a step of 10.8 dB below the low range, but off it added about 40 fF to `load` (21 fF of switch and an estimated 20 fF of the MIM's bottom plate) and took 1 dB of least in-band S21 at slow_cold (16.1 dB, was 17.1 dB). An ideal 30 fF on `load` alone put the spread at ff, 85 C and 1.32 V at 3.15 dB.
- **A pi ahead of M1 costs little off.** A shunt from the pad to `vss` and one from `gate` to `vss`, with the gate coil as the series arm, takes about 12 dB off M1's drive with S11 better than -12 dB. Switches alone (12u and 16u) moved least in-band S21 at slow_cold by 0.08 dB on the extracted leaves, but on the prototype the step below the low range spread from 11.1 dB (slow_cold) to 14.3 dB (fast_cold), because the switches' on-resistance moves with process, supply and temperature. An rppd in series with each switch (30 and 22 ohm at tt, over 24u and 32u switches of 26 and 20 ohm) narrowed it to 11.3 to 13.3 dB on the prototype.
- **The switches' capacitance detunes the match and tilts the band.** On the extraction with the gate coil at 1.7 nH, high-gain S11 at fast_cold was -6.4 dB (it was -7.3 dB before the switches) and the least in-band S21 at slow_cold 16.9 dB. The worst S11 sits at 6.0 GHz. 1.8 nH gave -6.8 dB, but with Lp2 at 1.7 nH the spread at fast_cold reached 3.0 dB. Lp2 at 1.5 nH brought it to 2.4 dB at 1.8 nH, for 16.7 dB at slow_cold and -6.6 dB of S11 at fast_cold.
- **The package set's S11 is missed.** With the switches, the 1.8 nH gate coil and Lp2 at 1.5 nH, high-gain S11 over the package set is -5.46 dB at fast_cold on 0.15 nH ground and 2 nH supply bonds, where it was -6.87 dB before the switches. The gate coils of 1.7 and 1.9 nH (with Lp2 at 1.7 nH) gave -6.37 and -6.52 dB at fast_cold on the nominal package, against -6.61 dB with 1.8 nH, and were not run over the package set. Smaller switches would help the match but widen the attenuating step's spread, which is already 10.09 dB at slow_hot.
- **A parallel gain-stage load keeps `gain_out` still.** With Lp2 feeding `out` straight from vdd and R_L (about 150 ohm) beside it, the DC drop at `out` is the coil's 7.2 ohm alone, 35 mV in high gain and 8 mV in the other ranges, where the series load dropped 0.26 and 0.06 V. On the schematic the band also flattened (spread 1.0 to 1.6 dB) and the least in-band S21 at slow_cold rose by 0.3 dB. The step between high and low gain then rose to 13.6 dB, and slot 1 at 24u brought it to 12.4 dB.
- **The series load with the switches does not hold the band.** Back on the series load (R_L of 53 ohm under Lp2 of 1.7 nH, slot 1 at 20u) with the switches in, the extraction gave 16.4 dB of least S21 and a spread of 3.16 dB at slow_cold with a 1.7 nH gate coil, and 3.18 dB at ff, 85 C and 1.32 V. A 1.6 nH coil gave 2.94 dB and 16.6 dB there, but left the attenuating step at 10.10 dB at slow_cold. The parallel load stays.
- **Make before break needs a delay, not a slow fall.** With each cascode gate line raised through its 1.1 kohm alone and lowered through 3.3 kohm more, M3's drain still dipped by 157 mV at tt (review case Q1). A stack in each driver's pull-down whose lower device waits for an RC copy of the input (rhigh of 0.5u by 8u and a 5u by 5u gate) left 41 mV at tt and 38 mV at slow_hot, and 16u of rhigh 9 mV and under on the schematic. On the extraction at tt the `steering` bench prints a dip of 9.1 mV and a move of `gain_out` of 22.8 mV.
- **The delay orders only fast pin edges.** The RC copy alone reaches half the supply 7.5 ns after a step at tt. With `range` high and `attenuate` ramped over 1 us through 200 ohm, the NOR's output `select` fell from 1.12 to 0.20 V in about 80 ns, so the low line took about 25 ns to rise, and the high line began to fall (20 mV down) while the low line was at 0.70 V. M3's drain dipped 63.1 mV at tt on the extracted leaves, and `gain_out` moved 22.4 mV (`steering` runs outside CI on the sources of 4d1c547, with the pin drives replaced). Only that change was run with a slow edge. The circuit stays as it is (review case Q3).
- **The tone bench read the next pin edge.** With six changes in 40 ns windows, the toggle's settling came out infinite at slow_cold and fast_cold: the edge of the next change reaches `rf_out` as a short pulse, which is large against the attenuating range's tone, and it fell inside the last envelope window. Each window now ends 1 ns before the next edge. Leaving high gain also took about 40 ns to settle within 0.1 dB at slow_cold (0.12 dB between the last two 8 ns spans of a 40 ns window), so the windows are 45 ns. To keep CI short, the tone bench changes each pair of ranges once, and the steering bench runs all six directions.
- **The attenuating range compresses under 1 dB at -10 dBm on the extraction.** The review found 1.0 to 1.3 dB at slow_hot, slow_cold and ff with bcs passives, 85 C and 1.08 V on the prototype (case Q2). On the built circuit the `compression` bench gives 0.57 dB at tt, 0.93 dB at slow_hot, 0.67 dB at slow_cold and 0.36 dB at fast_cold.

## Model agreement with the parallel gain load

The row `model_gain` holds the model within 0.5 dB of the chain at 6.75 GHz in the worst range. With the parallel gain-stage load it is missed at slow_hot, in the low range. These are its recorded attempts. Figures are from the `model` bench.

1. **R_L to vdd beside Lp2 (landed).** 0.60 dB at slow_hot (model 7.57 dB, chain 6.97 dB, low range), 0.42 dB at tt, 0.47 dB at slow_cold and 0.33 dB at fast_cold on the extraction. With Lp2 at 1.7 nH it was 0.58 dB at slow_hot. With an ideal supply bond the prototype's errors fell to 0.04 to 0.17 dB, so the cause is the stages' coupling through the shared vdd bond, which the model's separate block wrappers do not see. `gain_out` hangs from vdd through both Lp2 and R_L, so the driver's ripple on vdd reaches it more directly than through the series load.
2. **R_L to `vss_gain` through its own 5 pF.** 0.55 dB at tt on the prototype's schematic gain stage, against 0.54 dB with R_L to vdd.
3. **Lp2 and R_L fed from the gain stage's damped decap node.** 0.73 dB at slow_hot on the schematic gain stage, against 0.48 dB with both on vdd in the same kind of run.
4. **The series load.** 0.20 dB at slow_hot on the schematic gain stage, but with the switches in it misses the band (above).

The way on is the quiet supply of the architecture's next step, so that the stages no longer share a signal path through vdd.
