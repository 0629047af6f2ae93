# UMBAR

UMBAR is a two-range low-noise amplifier for the 6.0 to 7.5 GHz receive path of a UWB radar sensor, on IHP SG13G2. The input stage is a source-degenerated sg13_lv cascode with transformer-feedback gm-boosting: the cascode's drain current runs through the transformer primary, and the secondary, in M1's source, cancels part of the degeneration. A current-steering cascode gain stage takes about 11 dB out when the static `range` pin is low. A common-source driver feeds the mixer's switch gates, and a beta-multiplier bias with a static start-up sets every stage current through cascoded replicas.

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

The coils are lumped `L`, `K` and series `R` elements outside the drawn cells (`spice/umbar_coils.sp`). Their Q at 6.75 GHz is 15 for the gate coil and 10 for the others. The two shunt-peaking coils were added to the first plan after the stages fell short of their gain budget (`doc/architecture.md`, `doc/design_review.rst`).

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| `rf_in` | input | 50 ohm antenna port, through the pad |
| `rf_out` | output | to the mixer's switch gates (50 ohm in parallel with 100 fF in every testbench) |
| `range` | input | static CMOS level: high selects the high-gain range |
| `vdd` | supply | 1.2 V (1.08 to 1.32 V) |
| `vss` | ground | |

## Files

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `umbar_core.sp` and `umbar.sp` above them |
| `benches/` | the ngspice testbenches `sp`, `noise`, `startup` and `tone` |
| `umbar/` | measurement code (`measure.py`), the figures of each bench (`post.py`) and the coil reader (`coils.py`) |
| `tests/` | pytest cases with known answers, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | architecture, design review and design notes |

## Running

`make` runs the four testbenches at the typical corner and prints their table. `make check` runs what CI runs: the pytest cases, then `signoff run signoff/umbar.toml` over every corner and the mismatch run, then prints `signoff/pending`. Both create a virtual environment with numpy, scipy, scikit-rf, pytest and matplotlib on first use. `.ci/run` installs what is missing and calls `make check`.

The project needs these tools on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`.
- Python 3.11 or later.

## Open items

`signoff/pending` lists every row not met yet and every part of the specification that is not built yet: the model, the layout and the rows on the extracted layout, the planted faults F2 and F3, the crossing runs and the datasheet. No figure in this release comes from an extracted layout.
