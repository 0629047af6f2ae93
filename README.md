# UMBAR

UMBAR is a three-range low-noise amplifier for the 6.0 to 7.5 GHz receive path of a UWB radar sensor, on IHP SG13G2. The input stage is a source-degenerated sg13_lv cascode with transformer-feedback gm-boosting: the cascode's drain current runs through the transformer primary, and the secondary, in M1's source, cancels part of the degeneration. A current-steering cascode gain stage takes about 12 dB out when the static `range` pin is low, and a switched resistive pi ahead of M1 takes about 12 dB more when the static `attenuate` pin is high, so that close reflectors do not compress the chain. A common-source driver feeds the mixer's switch gates, and a beta-multiplier bias with a static start-up sets every stage current through replicas. The amplifier has three ground pins, so that the gain stage and the driver return their signal currents apart from the input stage, and the PDK's ESD devices protect every pin at its pad.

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

The coils are lumped `L`, `K` and series `R` elements outside the drawn cells (`spice/umbar_coils.sp`). Their Q at 6.75 GHz is 15 for the gate coil and 10 for the others. The two shunt-peaking coils were added to the first plan after the stages fell short of their gain budget, and the ground was split into three pins after the benches gained a ground model (`doc/architecture.md`, `doc/design_review.rst`).

## Results

The figures below were printed by `signoff run` on commit c03de58 (`make signoff` on a clean clone, eight cores, with the linearity record running beside it). The commits after it change documents, records, tests, the datasheet generator, the posts' reading of the range changes and a check of the compression bench's source levels (no figure moved), `signoff/pending`, the descriptions of two rows, and comments in netlists and benches, and no device, node or simulation. The signoff run of 0949784 gave the same figure in every row of the datasheet. One layout procedure was shared, with the same geometry. The source column says where each figure comes from:
- extracted: `signoff/umbar.toml` simulates each of the four leaves from its own extraction (capacitance only), with the coils and the pad protection as schematic elements and the package model of the pad plan at its defaults. The fill decap sits in `umbar_core` itself and is simulated there from its schematic.
- core: `signoff/umbar_core.toml` simulates the whole core's flat extraction with the same coils, which also counts the wiring between the leaves. Its worst figure is in the last column.
- model: the Python model's cascade of the extracted blocks, compared with the extracted chain in the same run.

`doc/datasheet.md` gives every row with its spread and source, and the main curves.

| Row | Limit | Source | tt | Worst | Core, worst | Status |
|---|---|---|---|---|---|---|
| S21, high gain, least over 6.0 to 7.5 GHz | at least 16 dB | extracted | 20.73 dB | 16.71 dB at slow_cold | 16.65 dB | met |
| S21, high gain, 20 mismatch samples at slow_cold | at least 16 dB | extracted | | 16.29 to 17.19 dB | | met |
| S21, high gain, 20 mismatch samples at slow_cold on 0.15 nH ground and 2 nH supply bonds (project) | at least 16 dB | extracted | | 15.43 to 16.31 dB, 15 samples under | | missed, open |
| S21 spread, high gain, over 6.0 to 7.5 GHz (project) | at most 3 dB | extracted | 2.17 dB | 2.36 dB at fast_cold | 2.38 dB | met |
| S21 spread at ff, bcs passives, 85 C, 1.08 and 1.32 V (project) | at most 3 dB | extracted | | 2.27 dB at 1.32 V | 2.28 dB | met |
| WLAN excess, high gain (project, stretch) | at most 0 dB | extracted | 1.89 dB | | | missed |
| Noise figure, high gain, greatest over the band | at most 4.5 dB | extracted | 2.83 dB | 3.82 dB at slow_hot | 3.83 dB | met |
| Noise figure at typical (stretch) | at most 3.5 dB | extracted | 2.83 dB | | | met |
| S11, high gain, greatest over the band | at most -6 dB | extracted | -7.23 dB | -6.61 dB at fast_cold | -6.61 dB | met |
| S11, low gain, greatest over the band | at most -6 dB | extracted | -8.20 dB | -7.31 dB at slow_cold | -7.28 dB | met |
| Rollett k, high gain, least over 0.5 to 20 GHz | above 1 | extracted | 4.41 | 3.72 at fast_cold | 3.71 | met |
| abs(delta), high gain, greatest over 0.5 to 20 GHz | below 1 | extracted | 0.647 | 0.678 at fast_cold | 0.678 | met |
| Rollett k, low gain | above 1 | extracted | 18.4 | 15.6 at fast_cold | 15.5 | met |
| abs(delta), low gain | below 1 | extracted | 0.648 | 0.680 at fast_cold | 0.680 | met |
| Rollett k, high gain, every package case (project) | above 1 | extracted | | 1.82 at fast_cold | | met |
| S11, high gain, every package case (project) | at most -6 dB | extracted | | -5.46 dB at fast_cold | | missed, open |
| Rollett k, high gain, 0.2 nH on every ground bond (project) | above 1 | extracted | | 1.24 at fast_cold | 1.24 | met |
| Gain step at 6.75 GHz | 10 to 14 dB | extracted | 12.14 dB | 12.11 to 12.15 dB | 12.14 dB | met |
| Gain step, 20 mismatch samples at tt | 10 to 14 dB | extracted | 12.03 to 12.26 dB | | | met |
| Gain step at ff, bcs passives, 85 C, 1.08 and 1.32 V (project) | 10 to 14 dB | extracted | | 11.98 dB at 1.08 V | | met |
| Attenuating step below the low range at 6.75 GHz (project) | 10 to 14 dB | extracted | 11.81 dB | 10.09 dB at slow_hot | 10.09 dB | met |
| Attenuating step, 20 mismatch samples at tt (project) | 10 to 14 dB | extracted | 11.76 to 11.83 dB | | 11.74 dB | met |
| S11, attenuating range (project) | at most -6 dB | extracted | -14.79 dB | -13.71 dB at fast_cold | -13.71 dB | met |
| Rollett k and abs(delta), attenuating range (project) | above 1, below 1 | extracted | 80.2, 0.247 | 75.1 and 0.293 | 75.1 and 0.293 | met |
| Compression at -10 dBm, attenuating range (project) | -1 to 1 dB | extracted | 0.57 dB | 0.93 dB at slow_hot | | met |
| Dip of M3's drain at a range change (project) | at most 50 mV | extracted | 9.1 mV | 9.4 mV at fast_cold | | met |
| Move of gain_out at a range change (project) | at most 50 mV | extracted | 22.8 mV | 23.8 mV at fast_cold | | met |
| Bias current error 5 us after a 10 us ramp | at most 10 % | extracted | 6.2e-9 % | 1.3e-8 % at slow_hot | | met |
| Supply power, high gain, tt | at most 28 mW | extracted | 21.87 mW | | | met |
| Tone gain at 6.75 GHz from power-up (transient), tt | at least 16 dB | extracted | 22.36 dB | | | met |
| Tone gain at 6.75 GHz from power-up, every corner | at least 16 dB | extracted | | 18.26 dB at slow_cold | | met |
| Settling within 1 dB after a range change (stretch) | at most 20 ns | extracted | 12.87 ns | 21.42 ns at slow_cold | | missed |
| Tone windows settled, last two 8 ns spans (project) | at most 0.1 dB | extracted | 0.013 dB | 0.047 dB at slow_cold | | met |
| Boost of the input stage | 1 to 2 | model | 1.14 | 1.11 at slow_cold | | met |
| Model against transistors, gain at 6.75 GHz, worst range | at most 0.5 dB | model | 0.42 dB | 0.60 dB at slow_hot | | missed, open |
| Model against transistors, noise figure at 6.75 GHz, worst range | at most 0.5 dB | model | 0.13 dB | 0.25 dB at slow_hot | | met |

The package cases are ground bonds of 0.05 and 0.15 nH, supply bonds of 0.5 and 2 nH and a coupling of 0 and 0.3 between neighbouring bonds, every combination at every corner. Rows marked "project" go beyond the specification and gate once met.

At tt the amplifier draws 18.22 mA (21.87 mW) in high gain: 5.93 mA in the input stage, 4.93 mA in the gain stage, 5.01 mA in the driver and 2.34 mA in the bias block. The `startup` bench prints these at the end of its run (`input_ma`, `gain_ma`, `driver_ma` and `bias_ma`, the bias as the remainder). The design target of 20 mW is not met (`doc/architecture.md`, Budgets).

Every leaf and the core pass DRC and LVS in their own configurations, with one row of their own: the input stage's gain into the gain stage (at least 12 dB), the gain stage's step (10 to 14 dB), the driver's gain into the port (at least -4 dB) and the start-up with the bias drawn. Planted fault F1 (the start-up's injecting device cut, in the schematic and the layout) fails the row `startup`, F2 (the transformer secondary's dots reversed) takes the boost to 0.88 to 0.91 and fails the row `boost`, F3 (a dump-side drain strapped to `out` in the gain stage's layout script) fails LVS of `umbar_gain`, and F4 (the decode's NOR wired to the range inverter where it should take `attenuate`) takes the attenuating step to -2.07 to 0.92 dB and fails the row `gain_step_attenuate`, as they must. The runs at the corners and crossings with the saturation margins of the RF devices are in `doc/crossings.md`, of commit b73dc2a.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `rf_in` | input | 50 ohm antenna port, through the pad, with a 2 kV diode pair |
| `rf_out` | output | to the mixer's switch gates on the same die (50 ohm in parallel with 100 fF in every testbench) |
| `range` | input | static CMOS level: high selects the high-gain range, with a 2 kV diode pair |
| `attenuate` | input | static CMOS level: high selects the attenuating range whatever `range` is, with a 2 kV diode pair |
| `vdd` | supply | 1.2 V (1.08 to 1.32 V), two pads, clamped to `vss` |
| `vss` | ground | input stage, bias and substrate, two pads on both sides of `rf_in`; the only ground that taps the substrate |
| `vss_gain` | ground | gain stage sources and decoupling, a `diodevss_2kv` from `vss` and a `diodevdd_2kv` to `vdd` |
| `vss_driver` | ground | driver sources and decoupling, a `diodevss_2kv` from `vss` and a `diodevdd_2kv` to `vdd` |

| `attenuate` | `range` | Range | S21 at 6.75 GHz, tt |
|---|---|---|---|
| low | high | high | 22.52 dB |
| low | low | low | 10.39 dB |
| high | low | attenuating | -1.42 dB |
| high | high | attenuating | -1.42 dB (the benches run this state) |

A change of either pin makes before it breaks in the gain stage, so M3's drain stays up, and `gain_out` moves by under 50 mV (rows `range_change_dip` and `range_change_gain_out`). This holds for the steering bench's drive, 0.1 ns edges through 1 kohm. With edges of about a microsecond, the change from high to attenuating breaks before it makes, and M3's drain dips by more than 50 mV.

The pads sit in this order along the die edge, each with the bond inductance of the testbenches:

| Order | Pad | Bond |
|---|---|---|
| 1 | `vss` | 0.1 nH |
| 2 | `rf_in` | part of the source |
| 3 | `vss` | 0.1 nH |
| 4 | `vdd` | 1 nH |
| 5 | `vdd` | 1 nH |
| 6 | `range` | static |
| 7 | `attenuate` | static |
| 8 | `vss_gain` | 0.1 nH |
| 9 | `vss_driver` | 0.1 nH, on the next edge |

Every testbench takes each ground and supply bond from `benches/ground.sp` (`ground_inductance`, `supply_inductance` and `bond_coupling`, the coupling between neighbouring bonds), each with 0.1 ohm, and the board supply with 0.4 ohm. Both ports return to the board ground directly.

## Files

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, the pad protection `umbar_esd.sp`, and `umbar_core.sp` and `umbar.sp` above them |
| `layout/` | one Magic Tcl script for each drawn cell (the four leaves and `umbar_core`), the procedures that the input stage and the driver share (`stage.tcl`), the marker layers that Magic leaves out of the resistors (`markers.py`), and the generator of the layout picture (`render.py`) |
| `benches/` | the ngspice testbenches `sp`, `noise`, `startup`, `tone`, `steering` and `compression`, the block benches of the drawn leaves, the model's block wrappers `blocks.sp`, the package model `ground.sp`, the `op` bench and configuration `crossings.toml` of the crossing runs, and the linearity benches with their configuration `linearity.toml` |
| `umbar/` | measurement code (`measure.py`), the figures of each bench (`post.py`), the model (`model.py`, the command bench `model`), the coil reader (`coils.py`), the crossing runs (`crossings.py`), the linearity record (`linearity.py`) and the datasheet generator (`datasheet.py`) |
| `tests/` | pytest cases with known answers, inputs in `tests/cases/`, planted faults F1 (start-up), F2 (transformer dots), F3 (layout) and F4 (decode) in `tests/faults/` |
| `signoff/` | the models configuration `umbar.toml` with the locked limits, one configuration of kind analog for each drawn cell with the corners they share (`corners.toml`), and the list of open items |
| `doc/` | the datasheet (`datasheet.md` with its plots, written by `make datasheet` from `datasheet.in.md`), architecture, design review, design notes, and the records of the crossing runs (`crossings.md`, written by `make crossings`) and of the linearity runs (`linearity.md` and `linearity.csv`, written by `make linearity`) |

## Running

`make layout` builds the GDS of every drawn cell under `build/gds/` from its script. `make` builds the layout and runs the four testbenches at the typical corner on the extracted leaves and prints their table. `make check` runs what CI runs: the pytest cases, the layout, then `signoff run` on `signoff/umbar.toml` (every corner and the mismatch runs, on the extracted leaves) and on the configuration of each drawn cell (DRC, LVS, extraction and its own rows), side by side with each log printed whole when its run ends, then prints `signoff/pending`. Both create a virtual environment with numpy, scipy, scikit-rf, pytest and matplotlib on first use. `.ci/run` installs what is missing (make, patch, rsync and python3-venv from Debian), runs `make test layout signoff` and prints `signoff/pending` whatever the outcome.

`make crossings` runs the `sp`, `noise`, `startup` and `op` benches once at each of the four corners and at each crossing that they leave out (fast and hot at both supplies, passives against transistors, and 0.2 nH on every ground pin) and writes `doc/crossings.md`. It runs four ngspice jobs at a time (`python -m umbar.crossings N` sets another number), took 13 minutes on the extracted leaves on an eight-core machine with the linearity record running beside it (commit b73dc2a), and is not part of CI.

`make linearity` measures the input P1dB of the whole amplifier in the three ranges, and a two-tone IIP3, on the extracted leaves, with the model's cascade of each block's compression point beside it, and writes `doc/linearity.md` and `doc/linearity.csv`. It runs at tt, slow_hot and slow_cold, or at the corners that `LINEARITY_CORNERS` names. The record of commit 7246bd2 (the circuit of c03de58) is at tt alone and took 72.7 minutes with three ngspice jobs at a time beside a whole `make signoff`. It is not part of CI. At tt the chain's P1dB is -27.3 dBm in high gain, -19.3 dBm in low gain and -7.3 dBm in the attenuating range, and the IIP3 is -17.5, -10.5 and +1.4 dBm. Two block runs of the gain stage did not finish within their 30 minutes, so the model cascade is missing in the low and attenuating ranges.

`make datasheet` writes `doc/datasheet.md` and its plots under `doc/plots/` from the template `doc/datasheet.in.md`, the runs that `signoff run` left under `build/signoff/` and the linearity record. It types in no figure by hand and stops when a run that it needs is missing.

The project needs these tools on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`.
- Magic with the PDK's tech files, and a Python with the `klayout` module (`$PYTHON_EXE`), for the layout. signoff runs KLayout's DRC, Magic's extraction and netgen.
- Python 3.11 or later.

## Layout

![The drawn umbar_core](doc/umbar_core.png)

The picture is made by `layout/render.py` from `build/gds/umbar_core.gds`. The input stage, gain stage and driver sit left to right at the top, with the bias block under the input stage and the fill decap beside it. The areas are those that signoff reports (`CELL.area_um2`).

| Cell | Area |
|---|---|
| `umbar_input` | 14,452 um2 |
| `umbar_gain` | 28,056 um2 |
| `umbar_driver` | 21,262 um2 |
| `umbar_bias` | 34,788 um2 |
| `umbar_core` | 235,170 um2 (468 x 502.5 um) |

The field of 56 MIM units right of the bias block is the fill decap, about 75 pF from vdd to `vss` through a 15 ohm rppd, on 264 x 230 um. The leaves and the fill field cover 68 % of the core's outline. The rest is wiring channels and the strip under the driver.

## Open items

`signoff/pending` lists every row not met yet and every part of the specification that is not built yet. It holds three rows, each missed after the attempts recorded in `doc/notes.md`:
- `model_gain`: the model and the chain differ by 0.60 dB at slow_hot in the low range, against 0.5 dB. With `gain_out` hung from vdd through both Lp2 and R_L, the stages' coupling through the shared vdd bond reaches it, and the model's separate block wrappers do not see that. The series load met the row but missed the band with the attenuator's switches in.
- `s11_high_package`: -5.46 dB at fast_cold on 0.15 nH ground and 2 nH supply bonds, against -6 dB (it was -6.87 dB before the attenuator's switches).
- `s21_high_mismatch_package`: 15.43 dB in the worst of 20 mismatch samples at slow_cold on 0.15 nH ground and 2 nH supply bonds, against 16 dB (15.77 dB before the switches).

These are known and are not rows:
- The stretch row `s21_high_wlan` is missed, because the gain still rises below the band.
- The attenuating step is 10.09 dB at slow_hot, 0.09 dB inside its row, because the switches' on-resistance rises there.
- At ff with bcs passives, 85 C and 1.08 V, a crossing that the rows leave out, the attenuating range compresses by 1.03 dB at -10 dBm.
- The tone bench changes each pair of ranges once (high to attenuating, attenuating to low, low to high); the steering bench runs all six directions from the operating point.
- The crossing record `doc/crossings.md` and its saturation margins are of commit b73dc2a, before the attenuating range.
- The design targets of 18 dB of least in-band S21 at slow_cold, 20 mW at tt and 50 mV of saturation margin for every RF device at the crossings are not met.

