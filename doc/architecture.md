# UMBAR architecture

UMBAR is a three-range low-noise amplifier for the 6.0 to 7.5 GHz receive path of a UWB radar sensor on IHP SG13G2. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). A 50 ohm antenna port drives it through the pad, and it drives the mixer's switch gates, modelled as 50 ohm in parallel with 100 fF. Two static CMOS pins pick the range. With `attenuate` low, `range` high selects the full gain and `range` low takes about 12 dB out. With `attenuate` high the attenuating range takes about 12 dB more, whatever `range` is.

The circuit follows the reviewed plan with five changes, the shunt-peaking coils, the three ground pins, the pad plan, the pad protection and the attenuating range described below. The reviews of each are in `design_review.rst`.

## Signal chain

```
 50 ohm    pad     gate coil   +------------------------- umbar_core --------------------------+
 source --+--[Lg]-------------> | umbar_input          umbar_gain              umbar_driver     | --> rf_out
          |                     | M1/M2 cascode  --->  M3 + 4 steered    --->  M6 common source | 50 ohm || 100 fF
        C_pad                   | + R1, pad and gate   cascode slots, decode,  + R_D            |
        100 fF                  |   shunts              R_L beside Lp2                          |
                                |   ^ peak_input, attenuate    ^ gain_out, range, attenuate     |
                                | umbar_bias: beta multiplier, start-up, cascoded replicas      |
                                +---------------------------------------------------------------+
   umbar_coils: Lg, Ls, transformer (primary in M2's drain path, secondary in M1's source),
                Lp1 (vdd to peak_input), Lp2 (vdd to gain_out)
```

`umbar` is the delivered amplifier, `umbar_core` with `umbar_coils` and the pad protection `umbar_esd`. The coils and the ESD devices sit outside every drawn cell.

## Blocks and ports

| Cell | Ports | Contents |
|---|---|---|
| `umbar_input` | `pad gate source drain load peak bias attenuate vdd vss` | DC-block MIM, M1 (16 RF cells, 192u), M2 cascode (8 RF cells, 128u) with its gate low-passed from vdd, R1 (rppd, 51 ohm) from `peak` to `load`, M1's gate feed (rhigh, 16.5 kohm) from `bias`, damped decap, the attenuator's shunts from `pad` and `gate` to `vss` (rppd over a 24u and a 32u switch) with their gate line from `attenuate` |
| `umbar_gain` | `in out range attenuate bias vdd vss vss_gain` | 1.5 pF coupling MIM and feed, M3 (6 RF cells, 96u, 4.90 mA), four cascode slots of one load-side and one dump-side device each, the decode and two line drivers with delayed pull-downs, low-passed gate lines, R_L (rppd, about 150 ohm) from vdd to `out`, dump node with its feed and decap, decap |
| `umbar_driver` | `in out bias vdd vss vss_driver` | 1.45 pF coupling MIM, split gate feed around a MIM on `vss_driver`, M6 (6 RF cells, 96u, 5.01 mA), R_D (rppd, 75 ohm) from its own decoupled node `rd_top`, output MIM, damped decap |
| `umbar_bias` | `bias_input bias_gain bias_driver vdd vss` | two-core beta multiplier with a three-part R_b, static start-up, PMOS mirrors of 12u fingers, one replica cell of each RF device (1/16 of M1 and 1/6 of M3, each cascoded, and a diode at 1/6 of M6), line filters |
| `umbar_core` | `pad gate source drain load peak_input gain_out rf_out range attenuate vdd vss vss_gain vss_driver` | the four blocks, and a fill decap of 56 MIM units (about 75 pF) from vdd to `vss` through 15 ohm |
| `umbar_coils` | `pad gate source drain load peak_input gain_out vdd vss` | Lg (1.8 nH), Ls (50 pH), transformer (200 and 50 pH, k = 0.8), Lp1 (1.4 nH) and Lp2 (1.5 nH) as `umbar_peak_input` and `umbar_peak_gain`, each an `L` with a series `R` for its Q at 6.75 GHz |
| `umbar_esd` | `rf_in range attenuate vdd vss vss_gain vss_driver` | the PDK's ESD devices at the pads: a `diodevdd_2kv` and a `diodevss_2kv` at `rf_in`, `range` and `attenuate`, an `nmoscl_2` clamp from vdd to `vss`, and at each later ground a `diodevss_2kv` from `vss` and a `diodevdd_2kv` to vdd |
| `umbar` | `rf_in rf_out range attenuate vdd vss vss_gain vss_driver` | `umbar_core`, `umbar_coils` and `umbar_esd` |

## Ground pins

The first circuit had one ground, and with a common 50 pH and 0.1 ohm its k fell to 0.20 at 6.97 GHz, so the ground is split into three pins.

| Pin | Carries | Taps the substrate |
|---|---|---|
| `vss` | the input stage (M1's source return through Ls and the secondary, its decap, the attenuator's shunts), the bias block, the gain stage's decode and line drivers, every bulk, the substrate terminal of every resistor, wire loads | yes, the only one |
| `vss_gain` | the sources of M3, the MIMs of the cascode gate lines and of the dump node, the gain stage's decap and bypass | no |
| `vss_driver` | the sources of M6, the MIMs of `rd_top` and of the driver's gate feed, the driver's decap | no |

The input stage shares the substrate ground because M1's bulk must sit on it. With the input stage on a pin of its own and the gain stage on the substrate, M1's bulk bounced with M3's current and S11 was -4.7 dB. `vss_gain` and `vss_driver` reach only sources and MIM plates.

Every stage closes its signal current on its own ground. The rules that came out of the re-centring are these:
- No plain MIM from vdd to `vss_driver`. That pin carries the port's return current, and vdd would follow it. R_D hangs from `rd_top`, fed from vdd through 52 ohm and decoupled to `vss_driver`.
- The dump-side drains return to `dump`, fed from vdd through 30 ohm and decoupled to `vss_gain`, so the dumped current does not come back to `out` through the supply.
- M2's gate MIM returns to vdd, where the input stage's load current closes. On `vss` it carried M2's gate current into M1's source.
- The driver's gate feed is split around its own MIM on `vss_driver`, so the gate signal does not return through the bias line's decap on `vss`.
- The input stage's decap carries 33 ohm, so vdd ripple from the later stages does not become `vss` current.
- The fill decap in the core's spare area carries 15 ohm. It damps the supply resonance with the bonds, whose vdd ripple the vdd diode at `rf_in` carries into the input. At 52 ohm the pad protection took k in high gain to 1.03 near 0.58 GHz at fast_cold over the package set. With 15 ohm the supply impedance peaks at 5.7 ohm near 0.88 GHz with a Q of 0.77 at fast_cold with 2 nH supply bonds (schematic, review of the pad protection). Much lower is a stiff vdd to `vss` tie, and at 5 ohm k fell to 0.82 near 5.5 GHz with 0.2 nH ground bonds.
- The driver's decap carries 45 ohm. It couples the `vss_driver` bond, which carries the port's return current, into vdd, and at 30 ohm k fell to 0.92 near 7.9 GHz at fast_cold with 0.2 nH ground bonds. Above about 45 ohm the band tilts and the spread at ff, 85 C and 1.32 V passes 3 dB.
- The gain stage's decap carries 4 ohm, so that vdd stays tied to `vss_gain` in band. At 30 ohm the high-gain S11 at 6 GHz was 0.8 dB worse at fast_cold with 0.15 nH ground and 2 nH supply bonds.

These rules kept the chain stable with the specified 0.1 nH bonds, but one bond on `vss` and one on vdd left no margin for a real package: k in high gain fell under 1 with 0.12 nH ground bonds at fast_cold and with a 2 nH supply bond. The pad plan below fixed that.

## Pads and bonds

UMBAR has nine pads. Eight sit in one row along the die edge with the input at one end, and `vss_driver` sits on the next edge:

| Order | Pad | Bond in the testbenches | Coupled to |
|---|---|---|---|
| 1 | `vss` | `ground_inductance`, 0.1 nH | |
| 2 | `rf_in` | part of the source, not modelled | |
| 3 | `vss` | `ground_inductance`, 0.1 nH | pad 4 |
| 4 | `vdd` | `supply_inductance`, 1 nH | pads 3 and 5 |
| 5 | `vdd` | `supply_inductance`, 1 nH | pad 4 |
| 6 | `range` | static, not modelled | |
| 7 | `attenuate` | static, not modelled | |
| 8 | `vss_gain` | `ground_inductance`, 0.1 nH | |
| 9 | `vss_driver` | `ground_inductance`, 0.1 nH, on the next edge | |

`rf_out` drives the mixer on the same die and has no pad. Every testbench takes the bonds from `umbar_package` in `benches/ground.sp`: each bond is its own inductor and 0.1 ohm from the pad to the board, and the board supply reaches the vdd bonds through 0.4 ohm. `bond_coupling` (0 by default) is the coupling coefficient of every pair of modelled bonds that are neighbours, written pad to board. The ports return to the board ground directly.

The two `vss` bonds on both sides of `rf_in` halve the inductance in M1's degeneration, which sets both the match and the feedback path, and the second vdd bond halves the supply bond. No two ground pads of different stages are neighbours, and neither later ground has a supply bond beside it, because a vdd bond next to `vss_gain` took S11 to -4.4 dB with 0.3 of coupling. A second supply net for the gain stage and driver was tried and not built, because it gave a new mode near 12 GHz (design notes).

The rows `k_high_package` and `s11_high_package` hold k and S11 in high gain over ground bonds of 0.05 and 0.15 nH, supply bonds of 0.5 and 2 nH and a coupling of 0 and 0.3, at every corner. In the signoff run of 0949784, which the datasheet reads, the least k is 1.82 and the worst S11 -5.46 dB, both at fast_cold with 0.15 nH ground and 2 nH supply bonds and no coupling, so `s11_high_package` is missed and stands in the pending list. The row `k_high_bond_double` holds k with 0.2 nH on every ground bond at every corner (least 1.24 at fast_cold with a coupling of 0.3).

## Pad protection

Every pad carries the PDK's ESD devices (`spice/umbar_esd.sp`), instantiated in `umbar` beside the coils, so that every testbench and every block wrapper of the model simulates them. `rf_in`, `range` and `attenuate` each have a `diodevdd_2kv` to vdd and a `diodevss_2kv` from `vss`. An `nmoscl_2` clamps vdd to `vss`. Each later ground has a `diodevss_2kv` from `vss` (the substrate) and a `diodevdd_2kv` to vdd, whose path back to `vss` is the clamp. With that diode's well on `vss` its junction put another 30 fF between the grounds. Every pair of pins thus has a discharge path (the datasheet's table). The devices are not drawn, because Magic does not extract the PDK's ESD diodes.

At 6.75 GHz the pair at `rf_in` adds about 22 and 33 fF. The gate coil went from 1.5 to 1.6 nH to take S11 back (-8.24 dB at tt, was -8.08 dB), and to 1.8 nH for the attenuator's switches (attenuating range below). The vdd diode at `rf_in` also ties the input to vdd, so the supply resonance with the bonds reaches `rf_in`, and the fill decap now damps it (ground pin rules above).

## Shunt-peaking coils

The resistive stages cannot give the budgeted gain on this kit. The first cut measured, at tt and 7.5 GHz, +4.4 dB from the source to `load` (plan +7 dB) and +2.3 dB through the gain stage and driver (plan +7 dB). The limits are the headroom rules, which cap R1's drop and I R_L at about 0.35 V and 0.3 V, and gm/Id of about 6 at the current densities that keep the input capacitance low. The whole amplifier gave S21 of 10.4 dB at 7.5 GHz and 12.4 dB at 6.75 GHz.

We add two coils in series with the stage loads, on the supply side:
- Lp1 of 1.4 nH from vdd to `peak_input`, in series with R1 (51 ohm).
- Lp2 of 1.7 nH from vdd to `peak_gain`, in series with R_L (53 ohm). With the attenuating range it became 1.5 nH from vdd straight to `gain_out`, with R_L of about 150 ohm beside it (range control below).

Each coil has Q = 10 at 6.75 GHz (5.9 and 7.2 ohm of series resistance), like the other coils. Each is an instance of its own subcircuit (`umbar_peak_input`, `umbar_peak_gain`) inside `umbar_coils`, so that the model's block testbench of the input stage or the gain stage takes its coil along. The driver keeps its plain R_D, because the 50 ohm port sets most of its load.

The coils were first sized for the largest least in-band gain at slow_cold, which took them to 2.1 and 2.9 nH and put the peak at 4.9 GHz, 5.4 dB over the band's upper edge at tt. With R1 and R_L in series with the coils, a resonance inside the band lowers the load impedance at 7.5 GHz, so a flat band costs gain at its top corner. Lp1 of 1.4 nH, Lp2 of 1.7 nH and a gate coil of 1.5 nH (was 1.7 nH) give a spread of 2.7 to 2.8 dB across the band at the four corners (row `s21_high_spread`), at the price of 0.7 to 0.9 dB of the least S21 at slow_cold, and R_D went from 62 to 75 ohm to buy 0.4 dB of it back. The peak sits near 5.7 GHz, and the WLAN band from 5.15 to 5.85 GHz still gets 2.8 to 3.0 dB more gain than the least in-band gain (stretch row `s21_high_wlan`, missed).

The coils' series resistance carries DC, so the headroom sums count it. R1 was trimmed from 55 to 51 ohm to keep its drop and Lp1's under M2's threshold at fast_cold with the resistors at -10 %.

## Budgets

Stage gains are from an AC rerun of the `sp` bench at tt and slow_cold on the extracted leaves with the package model at its defaults (source to `load` as 2 v(load)/Vs, then `load` to the gain stage's output, then to `rf_out`), before the pad protection, so they add up to S21 of that circuit. Currents are printed by the `startup` bench at the end of its run at tt: M1's through Lp1, M3's through the `vss_gain` bond, M6's through the `vss_driver` bond, and the bias as the remainder of the supply current.

| Block | Current, tt | Gain at 6.75 GHz, tt / slow_cold | Gain at 7.5 GHz, tt / slow_cold |
|---|---|---|---|
| Input network and stage (Vs to `load`) | 5.93 mA | +15.9 / +14.4 dB | +14.7 / +13.2 dB |
| Gain stage | 4.90 mA | +8.7 / +7.0 dB | +8.2 / +6.5 dB |
| Driver, into the port | 5.01 mA | -1.4 / -2.5 dB | -1.5 / -2.6 dB |
| Bias | 2.34 mA | | |
| Total | 18.19 mA, 21.8 mW | S21 23.2 / 18.9 dB | S21 21.4 / 17.1 dB |

The least in-band S21 was 17.1 dB at slow_cold before the attenuator's switches and is 16.7 dB with them (commit c03de58), under the design target of 18 dB, and 16.3 dB in the worst of 20 mismatch samples there. With the longest bonds of the package set it is 15.4 dB in the worst sample, and the project row `s21_high_mismatch_package` is open (design notes). The power went from 24.8 to 21.8 mW at tt with the smaller replicas. The design target of 20 mW would need about 1.7 mA less in the stages, which the gain at slow_cold does not allow.

The `op` bench of the crossing runs (on the schematic, both ranges, `doc/crossings.md`) finds every RF device at least 65 mV over its saturation voltage at the four corners (least M3 at slow_hot). The design target of 50 mV is missed at crossings: with fast devices, bcs passives and 85 C, M2 sits 13 and 36 mV under its saturation voltage at 1.08 and 1.32 V and the load-side cascode keeps 35 mV at 1.32 V, and with slow devices, bcs passives and 85 C M3 sits 6 mV under its saturation voltage. No row is missed there.

## Range control

M3's drain feeds four cascode slots. Each slot has a load-side device to `out` and a dump-side device to the dump node, and exactly one of the pair is on. The high range puts all four slots on the load side, the low and attenuating ranges leave slot 1. M3 sees the same cascode node in every range, so its bias, its input impedance and the supply current do not change, and the step is set by geometry. Slot 1 and slots 2 to 4 are 24u, so the ideal step is 12.0 dB, and it is 12.11 to 12.15 dB at the four corners on the extraction (11.98 dB at ff, bcs passives and 85 C).

The gain stage's load is parallel: Lp2 feeds `out` straight from vdd and R_L sits beside it, so the DC drop at `out` is the coil's 7.2 ohm alone (35 mV in high gain, 8 mV in the other ranges). The series load dropped 0.26 V in high gain and 0.06 V in low gain, and that step reached M6's gate through the driver's coupling at every range change.

The decode sits in the gain stage: `select` is NOR(NOT `range`, `attenuate`) and drives the `high` and `low` gate lines through one inverter each. Each driver's pull-down is a stack whose lower device waits for an RC copy of its input (rhigh of about 53 kohm on the gate of a 5u by 5u NMOS), so the line that gives up the current falls only after the other line has risen. This holds for the steering bench's drive, 0.1 ns edges through 1 kohm. With edges of about a microsecond, the change from high to attenuating breaks before it makes, and M3's drain dips by more than 50 mV. A slot carries its share only while its gate is within a few tens of mV of vdd, so a slower fall alone did not keep M3's drain up (review case Q1).

## Attenuating range

The input stage compresses on its output side, so the attenuation acts ahead of it. Two shunts to `vss`, one at the pad and one at `gate`, make a resistive pi with the gate coil as its series arm. Each is an rppd over an NMOS switch (at tt, 30 ohm over 26 ohm of a 24u switch at the pad, 22 ohm over 20 ohm of a 32u switch at the gate), so the rppd carries about half of each shunt and the switches' on-resistance spreads the step less. The pad and `gate` sit at 0 V DC, so neither switch needs a coupling MIM. The switch gates share one line from `attenuate` through 1.1 kohm with 0.39 pF to `vss`. In the attenuating range the gain stage stays in its low steering, and the pi takes about 12 dB off M1's drive. Off, the switches add capacitance to the input network, and the gate coil went to 1.8 nH for it.

| Row | Limit | Figure |
|---|---|---|
| `gain_step_attenuate` | 10 to 14 dB | 11.81 dB at tt, 10.09 dB at slow_hot, 13.07 dB at fast_cold |
| `s11_attenuate` | at most -6 dB | -14.79 dB at tt, -13.71 dB at fast_cold |
| `compression_attenuate` | -1 to 1 dB at -10 dBm | 0.57 dB at tt, 0.93 dB at slow_hot |

## Bias

A beta multiplier sets I_ref, and PMOS mirrors feed three replicas, each at its RF device's finger width (4u), length and finger count. The beta multiplier has two cores of long devices (14u/2.1u, K = 8) whose PMOS pairs average each other, because the first block's 0.5 to 0.8 um2 devices gave a stage current sigma of 7.5 to 10 % at slow_cold. R_b is rppd, rsil and rhigh in series. The long devices moved the corner currents by up to 13 %, and the rsil adds the temperature slope and the rhigh the process spread that bring them back within 1.3 %. Each replica is one cell of its RF device, drawn like it: 1/16 of M1 (3 fingers), 1/6 of M3 and 1/6 of M6 (4 fingers each). Those of M1 and M3 are cascoded by scaled copies of their cascodes, with gates low-passed from vdd, and M1's replica has a source resistor for the coils' DC drop. The mirrors are 12u/1u PMOS fingers with a trim finger for each stage, because the kit's model gives a wide single finger little more current than a 12u one. The replicas and mirrors draw 2.35 mA at tt (4.69 mA with the former 1/4 and 1/3 replicas). Each bias line leaves through a series rppd that keeps its decap's time constant. The start-up is static: a weak pull-up charges a node that injects current into the loop while the NMOS diode voltage is low, and a sense device with the diode's threshold and length empties that node once the loop runs. It also starts the loop in an operating point found with the supply already at its final value.

## Model

The model is the command bench `model` of `signoff/umbar.toml` (`umbar/model.py`). At the corner of the run it simulates the extracted leaves that signoff hands it, block by block and as a whole chain, all at 6.75 GHz.

- Each block is a two-port between bare ports, with a bias block of its own, the package model, the bench's supply and nothing of the next stage (`benches/blocks.sp`). The input stage runs from `rf_in` to `load` with the pad capacitance, every coil and Lp1. The gain stage runs from its coupling MIM to `gain_out` with Lp2, in the three ranges. The input stage runs with `attenuate` low and high. The driver runs from its coupling MIM into the port's 100 fF. A biased output is reached through an ideal bias tee.
- The S-parameters (50 ohm) are cascaded with scikit-rf, so each stage's loading counts once. Each block's noise factor comes from `.noise` at the source impedance that it sees in the chain, the output impedance of the cascade ahead of it, realised as a silent resistor with a series L or C. Friis' formula in available gain cascades them.
- The whole chain is the `sp` and `noise` benches' own circuit, run at 6.75 GHz in the same command. `gain_error_db` and `nf_error_db` are the largest difference of the three ranges.
- `boost` is the primary current over the voltage on M1's gate, with the transformer as drawn over the same with k = 0, in the input stage's block testbench from 50 ohm.
- The noise floor of each range is kT0 (-174 dBm/Hz) plus the NF plus 10 log of the 1.5 GHz band. The sensitivity adds 13.1 dB, the SNR that a single-pulse detector needs for a detection probability of 0.9 at a false-alarm probability of 1e-6 (Albersheim's estimate).

The boost follows i_d/v_g = gm/(1 + j w L gm - w^2 L Cgs) with L = Ls + L_sec (1 - k/n). It reaches the ideal 1/(1 - k/n) = 1.67 only where the degeneration term dominates, and at 6.75 GHz it is 1.11 to 1.16 over the corners. The model and the chain differ by up to 0.60 dB in gain (slow_hot, low range), against the 0.5 dB of row `model_gain`, which is open. The difference is the chain's coupling through its shared supply and ground bonds, which a cascade of two-ports cannot hold. With `gain_out` hung from vdd through both Lp2 and R_L it grew from 0.34 dB (design notes, "Model agreement with the parallel gain load").

## Layout

Each leaf is drawn by a short Magic script under `layout/` from the kit's device generators, and `umbar_core.tcl` places the four leaves and wires them. `make layout` writes the GDS under `build/gds/`, and `layout/markers.py` adds the EXTBlock and nSD layers that Magic leaves out of rppd and rhigh. The coils are not drawn.

| Cell | Area (um2) | Matching and structure |
|---|---|---|
| `umbar_input` | 14,452 | M1 and M2 as rows of RF cells with gate contacts at both ends, one source and one drain strap each, MIMs as units of at most 30 um |
| `umbar_gain` | 28,056 | M3 as one row; the eight steering devices in one common-centroid row with slot 1 (five fingers) in the middle and dummies at the ends; source and drain metal on opposite halves of each finger to keep the `cascode` node small |
| `umbar_driver` | 21,262 | M6 as one row on a `vss_driver` Metal5 sheet, MIMs as units |
| `umbar_bias` | 34,788 | beta-multiplier cores common-centroid with dummies, the PMOS reference and diode pair as a cross-coupled quad with the mirror fingers on both sides, the replicas and their cascodes drawn like the RF cells in one row with dummies at the corner nearest the stages |
| `umbar_core` | 235,170 | input stage, gain stage and driver abutted left to right with their RF pins aligned, the bias block under the input stage, `vss` and `vdd` on TopMetal2 |

Every leaf and the core have a configuration of kind analog (`signoff/umbar_LEAF.toml`, `signoff/umbar_core.toml`) that checks DRC, LVS and extraction and holds one row of that block alone, or, for the core, the `sp` and `noise` rows on its flat extraction with `umbar_coils` and the ground model. `signoff/umbar.toml` simulates every leaf from its extraction. The spare area beside the bias block holds the fill decap: 56 MIM units of 30u in a field whose Metal5 bottom plates are one `vss` sheet, fed from the bias block's vdd rail through its rppd.

## Stresses together

The project rows `s21_high_mismatch_package`, `k_high_bond_double` and `s21_high_spread_fast_hot` hold the chain under two stresses at once: mismatch with the longest bonds of the package set at slow_cold, 0.2 nH on every ground bond at every corner, and fast devices with bcs passives and heat at both supplies. The last two are met after the supply damping (ground pin rules above). The first is open at 15.4 dB in the worst of 20 samples (15.8 dB before the attenuator's switches). A tuned first-stage load (R1 in series with Lp1 and a shunt resistor across them) met it and flattened the band, but the gain stage's signal current on vdd then reached the tank, and the model's gain error rose to 1.4 to 1.6 dB. The stages must stop sharing a signal path through vdd before the tank can be built (design notes, "Gain at slow_cold on the long bonds").
