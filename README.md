# UMBAR

UMBAR is a two-range low-noise amplifier for the 6.0 to 7.5 GHz receive path of a UWB radar sensor, on IHP SG13G2. The input stage is a source-degenerated sg13_lv cascode with transformer-feedback gm-boosting: the cascode's drain current runs through the transformer primary, and the secondary, in M1's source, cancels part of the degeneration. A current-steering cascode gain stage takes about 13 dB out when the static `range` pin is low. A common-source driver feeds the mixer's switch gates, and a beta-multiplier bias with a static start-up sets every stage current through replicas. The amplifier has three ground pins, so that the gain stage and the driver return their signal currents apart from the input stage.

```
 50 ohm    pad     gate coil   +------------------------- umbar_core --------------------------+
 source --+--[Lg]-------------> | umbar_input          umbar_gain              umbar_driver     | --> rf_out
          |                     | M1/M2 cascode  --->  M3 + 4 steered    --->  M6 common source | 50 ohm || 100 fF
        C_pad                   | + R1                 cascode slots + R_L     + R_D            |
        100 fF                  |   ^ peak_input         ^ peak_gain  ^ range                   |
                                | umbar_bias: beta multiplier, start-up, cascoded replicas      |
                                +---------------------------------------------------------------+
   umbar_coils: Lg, Ls, transformer (primary in M2's drain path, secondary in M1's source),
                Lp1 (vdd to peak_input), Lp2 (vdd to peak_gain)
```

The coils are lumped `L`, `K` and series `R` elements outside the drawn cells (`spice/umbar_coils.sp`). Their Q at 6.75 GHz is 15 for the gate coil and 10 for the others. The two shunt-peaking coils were added to the first plan after the stages fell short of their gain budget, and the ground was split into three pins after the benches gained a ground model (`doc/architecture.md`, `doc/design_review.rst`).

## Results

Every figure below comes from the extracted layout: `signoff/umbar.toml` simulates each of the four leaves from its own extraction (capacitance only), with the coils as lumped elements and the board ground model on every ground pin. The fill decap sits in `umbar_core` itself and is simulated there from its schematic. The last column is the whole core's flat extraction with `umbar_coils`, from `signoff/umbar_core.toml`, which also counts the wiring between the leaves. The last two rows are the Python model's, which cascades the extracted blocks and is compared with the extracted chain in the same run. The figures were printed by `signoff run`, called by `.ci/run` in a clean clone of commit bdc2d50 with an empty HOME, which took 10 minutes on eight cores. Every row that the CI run of commit 1eead4d printed came out the same. `doc/datasheet.md` gives every row with its spread and source, and the main curves.

| Row | Limit | tt | Worst corner | Core extraction, worst | Status |
|---|---|---|---|---|---|
| S21, high gain, least over 6.0 to 7.5 GHz | at least 16 dB | 21.80 dB | 17.53 dB at slow_cold | 17.46 dB | met |
| S21, high gain, 20 mismatch samples at slow_cold | at least 16 dB | | 17.09 to 17.94 dB | | met |
| Noise figure, high gain, greatest over the band | at most 4.5 dB | 2.18 dB | 2.97 dB at slow_hot | 2.97 dB | met |
| Noise figure at typical (stretch) | at most 3.5 dB | 2.18 dB | | | met |
| S11, high gain, greatest over the band | at most -6 dB | -8.62 dB | -7.69 dB at slow_cold | -7.56 dB | met |
| S11, low gain, greatest over the band | at most -6 dB | -10.71 dB | -8.95 dB at slow_cold | -8.88 dB | met |
| Rollett k, high gain, least over 0.5 to 20 GHz | above 1 | 1.92 | 1.41 at fast_cold | 1.39 | met |
| abs(delta), high gain, greatest over 0.5 to 20 GHz | below 1 | 0.653 | 0.677 at fast_cold | 0.677 | met |
| Rollett k, low gain | above 1 | 9.72 | 7.81 at fast_cold | 7.80 | met |
| abs(delta), low gain | below 1 | 0.669 | 0.700 at fast_cold | 0.700 | met |
| Gain step at 6.75 GHz | 10 to 14 dB | 13.09 dB | 13.46 dB at slow_cold | 13.47 dB | met |
| Gain step, 20 mismatch samples at tt | 10 to 14 dB | 12.90 to 13.23 dB | | | met |
| Gain step at ff, bcs passives, 85 C, 1.08 and 1.32 V | 10 to 14 dB | | 11.99 dB at 1.32 V | | met |
| Bias current error 5 us after a 10 us ramp | at most 10 % | under 1e-7 % | 2.2e-8 % at fast_cold | | met |
| Supply power, high gain, tt | at most 28 mW | 24.78 mW | | | met |
| Tone gain at 6.75 GHz from power-up (transient), tt | at least 16 dB | 24.58 dB | | | met |
| Tone gain at 6.75 GHz from power-up, every corner | at least 16 dB | | 20.52 dB at slow_cold | | met |
| Settling within 1 dB after a range toggle (stretch) | at most 20 ns | 10.21 ns | 15.53 ns at slow_cold | | met |
| Boost of the input stage (model) | 1 to 2 | 1.14 | 1.11 at slow_cold | | met |
| Model against transistors, gain at 6.75 GHz | at most 0.5 dB | 0.26 dB | 0.42 dB at fast_cold | | met |
| Model against transistors, noise figure at 6.75 GHz | at most 0.5 dB | 0.14 dB | 0.24 dB at slow_cold | | met |

Every leaf and the core pass DRC and LVS in their own configurations, with one row of their own: the input stage's gain into the gain stage (at least 12 dB), the gain stage's step (10 to 14 dB), the driver's gain into the port (at least -4 dB) and the start-up with the bias drawn. Planted fault F1 (the start-up's injecting device cut, in the schematic and the layout) fails the row `startup`, F2 (the transformer secondary's dots reversed) takes the boost to 0.89 at tt and fails the row `boost`, and F3 (a dump-side drain strapped to `out` in the gain stage's layout script) fails LVS of `umbar_gain`, as they must. The crossing runs on the extracted leaves are in `doc/crossings.md`. With ground bonds longer than the specified 0.1 nH the extracted chain is not stable (`signoff/pending`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| `rf_in` | input | 50 ohm antenna port, through the pad |
| `rf_out` | output | to the mixer's switch gates (50 ohm in parallel with 100 fF in every testbench) |
| `range` | input | static CMOS level: high selects the high-gain range |
| `vdd` | supply | 1.2 V (1.08 to 1.32 V) |
| `vss` | ground | input stage, bias and substrate; the only ground that taps the substrate |
| `vss_gain` | ground | gain stage sources and decoupling |
| `vss_driver` | ground | driver sources and decoupling |

Every testbench returns each ground pin to the board ground through its own 0.1 nH and 0.1 ohm (`benches/ground.sp`), and both ports and the supply to the board ground directly.

## Files

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `umbar_core.sp` and `umbar.sp` above them |
| `layout/` | one Magic Tcl script for each drawn cell (the four leaves and `umbar_core`), the procedures that the input stage and the driver share (`stage.tcl`), the marker layers that Magic leaves out of the resistors (`markers.py`), and the generator of the layout picture (`render.py`) |
| `benches/` | the ngspice testbenches `sp`, `noise`, `startup` and `tone`, the block benches of the drawn leaves, the model's block wrappers `blocks.sp`, the ground model `ground.sp`, the `op` bench and configuration `crossings.toml` of the crossing runs, and the linearity benches with their configuration `linearity.toml` |
| `umbar/` | measurement code (`measure.py`), the figures of each bench (`post.py`), the model (`model.py`, the command bench `model`), the coil reader (`coils.py`), the crossing runs (`crossings.py`), the linearity record (`linearity.py`) and the datasheet generator (`datasheet.py`) |
| `tests/` | pytest cases with known answers, inputs in `tests/cases/`, planted faults F1 (start-up), F2 (transformer dots) and F3 (layout) in `tests/faults/` |
| `signoff/` | the models configuration `umbar.toml` with the locked limits, one configuration of kind analog for each drawn cell with the corners they share (`corners.toml`), and the list of open items |
| `doc/` | the datasheet (`datasheet.md` with its plots, written by `make datasheet` from `datasheet.in.md`), architecture, design review, design notes, and the records of the crossing runs (`crossings.md`, written by `make crossings`) and of the linearity runs (`linearity.md` and `linearity.csv`, written by `make linearity`) |

## Running

`make layout` builds the GDS of every drawn cell under `build/gds/` from its script. `make` builds the layout and runs the four testbenches at the typical corner on the extracted leaves and prints their table. `make check` runs what CI runs: the pytest cases, the layout, then `signoff run` on `signoff/umbar.toml` (every corner and the mismatch runs, on the extracted leaves) and on the configuration of each drawn cell (DRC, LVS, extraction and its own rows), side by side with each log printed whole when its run ends, then prints `signoff/pending`. Both create a virtual environment with numpy, scipy, scikit-rf, pytest and matplotlib on first use. `.ci/run` installs what is missing (make, patch, rsync and python3-venv from Debian), runs `make test layout signoff` and prints `signoff/pending` whatever the outcome.

`make crossings` runs the `sp`, `noise`, `startup` and `op` benches once at each crossing that the four corners leave out (slow and cold, fast and hot at both supplies, passives against transistors, and 0.2 nH on every ground pin) and writes `doc/crossings.md`. It runs four ngspice jobs at a time (`python -m umbar.crossings N` sets another number), took six minutes on the extracted leaves on an eight-core machine (commit b727311), and is not part of CI.

`make linearity` measures the input P1dB of the whole amplifier in both ranges, and a two-tone IIP3, at tt, slow_hot and slow_cold on the extracted leaves, with the model's cascade of each block's compression point beside it, and writes `doc/linearity.md` and `doc/linearity.csv`. It took 48 minutes with three ngspice jobs at a time on an eight-core machine and is not part of CI.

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
| `umbar_bias` | 40,560 um2 |
| `umbar_core` | 243,875 um2 (468 x 521 um) |

The field of 56 MIM units right of the bias block is the fill decap, about 75 pF from vdd to `vss` through a 52 ohm rppd, on 264 x 230 um. The leaves and the fill field cover 68 % of the core's outline. The rest is wiring channels and the strip under the driver.

## Open items

`signoff/pending` lists every row not met yet and every part of the specification that is not built yet. The one item left is the chain's stability with a ground bond longer than the specified 0.1 nH, which no row of the specification holds.
