{{generated}}

# UMBAR datasheet

UMBAR is a low-noise amplifier with three gain ranges for the {{band}} receive path of a UWB radar sensor, on IHP SG13G2. The input stage is a source-degenerated sg13_lv cascode with transformer-feedback gm-boosting: the cascode's drain current runs through the transformer primary, and the secondary, in the input device's source, feeds signal current back in phase. A current-steering cascode gain stage sets the high or the low gain, a common-source driver feeds the mixer's switch gates, and a beta-multiplier bias with a static start-up sets every stage current through replicas.

The attenuating range acts ahead of the input stage, because that stage compresses on its output side. Two switched rppd shunts to `vss`, one at the pad and one at the gate, form a resistive pi with the gate coil as its series arm, and the gain stage keeps its low-gain steering. The static pins `range` and `attenuate` are decoded inside the gain stage, which needs no logic block.

The delivered amplifier is `umbar`, the drawn `umbar_core` and the coils of `umbar_coils`. The gate coil, the degeneration coil, the transformer and the two shunt-peaking coils are not drawn, and their values below are the interface to the coils built outside the layout.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `rf_in` | input | {{source_ohms}} ohm antenna port, through the pad |
| `rf_out` | output | to the mixer's switch gates on the same die, no pad ({{load_ohms}} ohm in parallel with {{load_ff}} fF in every testbench) |
| `range` | input | static CMOS level: with `attenuate` low, high selects the high range and low the low range |
| `attenuate` | input | static CMOS level: high selects the attenuating range, whatever `range` is |
| `vdd` | supply | {{vdd_typical}} V ({{vdd_min}} to {{vdd_max}} V), two pads |
| `vss` | ground | input stage, bias and substrate, two pads on both sides of `rf_in`; the only ground that taps the substrate |
| `vss_gain` | ground | gain stage sources and decoupling |
| `vss_driver` | ground | driver sources and decoupling |

The two pins select the range as follows:

{{pin_states}}

In the attenuating range S21 at {{centre}} lies {{attenuate_step}}.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | {{vdd_min}} to {{vdd_max}} V, {{vdd_typical}} V typical |
| Temperature | {{temp_min}} to {{temp_max}} C |
| Band | {{band}}, centre {{centre}} |
| Source | {{source_ohms}} ohm, with {{pad_ff}} fF of pad capacitance at `rf_in` |
| Load | {{load_ohms}} ohm in parallel with {{load_ff}} fF at `rf_out` |
| Package | two `vss` and two `vdd` bonds, one `vss_gain` and one `vss_driver` bond, {{bond_nh}} nH for a ground bond and {{supply_nh}} nH for a supply bond, each with {{bond_ohms}} ohm, and {{board_ohms}} ohm to the board supply; no coupling between bonds (the package rows vary all three) |

The rows below are held at these corners, and at the mismatch samples and extra conditions that a row names:

{{corners}}

## Performance

Each figure carries its source:
- extracted layout: `signoff/umbar.toml` simulates every drawn leaf from its own extraction (capacitance only), with the coils as lumped elements and the package model of the pad plan. A block configuration simulates its one leaf in the same way.
- core extraction: `signoff/umbar_core.toml` simulates the flat extraction of the whole core with the same coils, so it also counts the wiring between the leaves.
- model: the Python model (`umbar/model.py`) cascades the two-ports and noise factors of the extracted blocks at {{centre}}. Its rows compare it with the extracted transistors of the same run.
- schematic: a row simulated from the hand-written netlists.

Typical is the value at tt. Worst is the value with the least margin to the limit over every corner and condition of the row: the least for a lower limit, the greatest for an upper limit, and the one nearest a bound for a window. For a row with mismatch samples, sigma is the standard deviation of the samples and the margin is the distance from their mean to the nearer bound, in sigmas. The status is the one that signoff printed. A row that a run did not produce is listed as not run, and a row that ran without a value keeps the status that signoff gave it.

We read these runs:

{{runs}}

{{rows}}

## Protection

Every pad carries the PDK's ESD devices, in `spice/umbar_esd.sp`, and every testbench and every block wrapper of the model simulates them. `rf_in`, `range` and `attenuate` each have a `diodevdd_2kv` to `vdd` and a `diodevss_2kv` from `vss`. A `nmoscl_2` clamps `vdd` to `vss`. Each later ground has a `diodevss_2kv` from `vss` and a `diodevdd_2kv` to `vdd`, whose return to `vss` is the clamp. The devices are not drawn, because Magic does not extract the PDK's ESD diodes, so they sit at the pads outside `umbar_core`.

The rating is the PDK's device class (2 kV HBM for the diodes). No discharge was simulated, because the diode models carry several hundred ohms of series resistance and are not meant for one. The table gives the path for each pin pair, for a positive zap on the first pin.

| Pin pair | Path, first pin positive | Path, second pin positive |
|---|---|---|
| `rf_in`, `vdd` | `diodevdd_2kv` at `rf_in` | clamp, then `diodevss_2kv` at `rf_in` |
| `rf_in`, `vss` | `diodevdd_2kv` at `rf_in`, then the clamp | `diodevss_2kv` at `rf_in` |
| `rf_in`, `vss_gain` or `vss_driver` | `diodevdd_2kv` at `rf_in`, the clamp, then `diodevss_2kv` at the later ground | `diodevdd_2kv` at the later ground, the clamp, then `diodevss_2kv` at `rf_in` |
| `rf_in`, `range` or `attenuate` | `diodevdd_2kv` at `rf_in`, the clamp, then `diodevss_2kv` at the other pin | the same with the pins exchanged |
| `range`, `attenuate` | `diodevdd_2kv` at `range`, the clamp, then `diodevss_2kv` at `attenuate` | the same with the pins exchanged |
| `range` or `attenuate`, and `vdd`, `vss` or a later ground | as for `rf_in`, through the diodes at that pin | as for `rf_in` |
| `vdd`, `vss` | clamp | the clamp's drain junction and the diodes' well junctions |
| `vdd`, `vss_gain` or `vss_driver` | clamp, then `diodevss_2kv` at the later ground | `diodevdd_2kv` at the later ground |
| `vss`, `vss_gain` or `vss_driver` | `diodevss_2kv` at the later ground | `diodevdd_2kv` at the later ground, then the clamp |
| `vss_gain`, `vss_driver` | `diodevdd_2kv` at `vss_gain`, the clamp, then `diodevss_2kv` at `vss_driver` | the same with the pins exchanged |

## Curves

Every curve is at tt. Where another corner is worse in the row that the curve belongs to, that corner is drawn beside it as a dashed line. Each caption names the bench, the source of the figures and the run.

{{plots}}

## Noise floor and sensitivity

The model bench gives the gain and the noise figure of each of the three ranges at {{centre}}. The noise floor is kT0 ({{kt0}} dBm/Hz) over the {{bandwidth}} channel, raised by that noise figure. The sensitivity is the floor plus the SNR that a single-pulse detector needs for a detection probability of {{detection_probability}} at a false-alarm probability of {{false_alarm_probability}}, which is {{detection_snr}} dB by Albersheim's estimate. These are model figures, from the block noise factors of the extracted leaves cascaded by Friis' formula. The chain's own gain from .sp and noise figure from .noise at the same frequency are printed beside them. The noise bench does not run the attenuating range, so its noise figure, floor and sensitivity are given here only.

{{sensitivity}}

## Linearity

{{linearity}}

## Area

![The drawn umbar_core](umbar_core.png)

The picture is made by `layout/render.py` from the core's GDS. The areas are those that signoff reports for each drawn cell (`CELL.area_um2`).

{{areas}}

## Coils

The coils are lumped `L` elements with a series `R` for their Q at {{centre}}, and one `K` element for the transformer, all in `spice/umbar_coils.sp`. A coil built for UMBAR must keep these values at {{centre}}, with its own parasitics counted against them.

{{coils}}

The transformer has a coupling of {{transformer_k}} and a turns ratio of {{transformer_n}}, so k/n is {{transformer_k_over_n}}, within the limit of {{transformer_limit}} that keeps the boost at most {{boost_limit}} and the loop stable. Its dots are checked by `umbar/coils.py`.

## Caveats

- The coils are lumped `L`, `K` and series `R` elements. The PDK has no inductor model and the extraction gives no inductance, so the coils' own capacitance and their coupling to the layout are not simulated.
- `rf_in` has no DC path on chip other than the leakage of its ESD diodes. The pad and the gate coil are held at ground through the source.
- The ESD devices are simulated at the pads as the PDK's models, but they are not drawn, and no discharge was simulated.
- The noise of the whole chain comes from .noise. The model's noise figure is a Friis cascade of block noise factors taken from .noise on each block.
- The peak of the high-gain response sits near 5.7 GHz, so the 5.15 to 5.85 GHz WLAN band gets about 3 dB more gain than the least in-band gain (stretch row `s21_high_wlan`).
- At the crossings of fast devices with wcs passives at 85 C the spread across the band is 3.0 to 3.1 dB (`doc/crossings.md`).
- The bond of `rf_in` is counted in the source, and its coupling to the two `vss` bonds beside it is not simulated.
- Every figure says whether it comes from the model, the schematic or the extracted layout, and which run made it.
