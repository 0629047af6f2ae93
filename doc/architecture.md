# UMBAR architecture

UMBAR is a two-range low-noise amplifier for the 6.0 to 7.5 GHz receive path of a UWB radar sensor on IHP SG13G2. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). A 50 ohm antenna port drives it through the pad, and it drives the mixer's switch gates, modelled as 50 ohm in parallel with 100 fF. The range pin is a static CMOS level. High selects the full gain, low takes about 12 dB out.

The first cut follows the reviewed plan with one change, the shunt-peaking coils described below. The review of that change is in `design_review.rst`.

## Signal chain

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

`umbar` is the delivered amplifier, `umbar_core` plus `umbar_coils`. The coils sit outside every drawn cell.

## Blocks and ports

| Cell | Ports | Contents |
|---|---|---|
| `umbar_input` | `gate source drain load peak bias vdd vss` | DC-block MIM, M1 (16 RF cells, 192u), M2 cascode (8 RF cells, 128u) with its gate low-passed from vdd, R1 (rppd, 51 ohm) from `peak` to `load`, M1's gate feed (rhigh, 16.5 kohm) from `bias`, damped decap |
| `umbar_gain` | `in out peak range bias vdd vss` | coupling MIM and feed, M3 (8 RF cells, 128u), four cascode slots of one load-side and one dump-side device each, range inverter, low-passed gate lines, R_L (rppd) from `peak` to `out`, decap |
| `umbar_driver` | `in out bias vdd vss` | 2.9 pF coupling MIM, 1 kohm rppd feed, M6 (8 RF cells, 128u), R_D (rppd) from vdd, output MIM, decap |
| `umbar_bias` | `bias_input bias_gain bias_driver vdd vss` | beta multiplier with rppd R_b, static start-up, PMOS mirrors, cascoded replicas of M1, M3 and M6 at 1/32 |
| `umbar_core` | `gate source drain load peak_input peak_gain rf_out range vdd vss` | the four blocks |
| `umbar_coils` | `pad gate source drain load peak_input peak_gain vdd vss` | Lg (1.8 nH), Ls (50 pH), transformer (200 and 50 pH, k = 0.8), Lp1 and Lp2 (`umbar_peak`), each an `L` with a series `R` for its Q at 6.75 GHz |
| `umbar` | `rf_in rf_out range vdd vss` | `umbar_core` and `umbar_coils` |

## Change: shunt-peaking coils

The resistive stages cannot give the budgeted gain on this kit. The first cut measured, at tt and 7.5 GHz, +4.4 dB from the source to `load` (plan +7 dB) and +2.3 dB through the gain stage and driver (plan +7 dB). The limits are the headroom rules, which cap R1's drop and I R_L at about 0.35 V and 0.3 V, and gm/Id of about 6 at the current densities that keep the input capacitance low. The whole amplifier gave S21 of 10.4 dB at 7.5 GHz and 12.4 dB at 6.75 GHz.

We add two coils in series with the stage loads, on the supply side:
- Lp1 of 1.5 nH from vdd to `peak_input`, in series with R1 (51 ohm).
- Lp2 of 1.8 nH from vdd to `peak_gain`, in series with R_L (66 ohm).

Each coil has Q = 10 at 6.75 GHz (6.4 and 7.6 ohm of series resistance), like the other coils. Each is an instance of its own subcircuit, `umbar_peak`, inside `umbar_coils`, so that a block testbench of the input stage or the gain stage can take its coil along. The driver keeps its plain R_D, because the 50 ohm port sets most of its load. The changed plan first took 1.0 and 1.2 nH, and its review asked for the coils to be tuned at the slow corners. Scratch runs at every corner showed the least in-band S21 at slow_cold, where the constant-gm bias runs about 37 % under its typical current, so the coils were raised to 1.5 and 1.8 nH, which adds about 1.2 dB there.

The coils' series resistance carries DC, so the headroom sums count it. R1 was trimmed from 55 to 51 ohm to keep its drop and Lp1's under M2's threshold at fast_cold with the resistors at -10 %.

## Budgets

Stage gains and DC levels are from a scratch AC and operating-point run of the whole amplifier, the gains at 7.5 GHz in high gain. S21 is 2 Vout/Vs, so the stage gains and 6 dB add up to it. The stage currents are from the bias block's bench with stand-ins of the RF devices, and the total is the whole amplifier's supply current in the `startup` bench.

| Block | Current, tt | Gain at 7.5 GHz, tt / slow_cold | DC levels at slow_cold (1.08 V) and fast_cold (1.32 V) |
|---|---|---|---|
| Input network and stage (Vs to `load`) | 6.0 mA | +8.0 / +6.6 dB | `load` 0.24 V and 0.33 V under vdd, M2 Vds 0.50 and 0.39 V, M1 Vds 0.33 and 0.58 V |
| Gain stage | 4.0 mA | +8.1 / +6.1 dB | `out` 0.20 V and 0.29 V under vdd, M3 Vds 0.35 and 0.60 V |
| Driver, into the port | 4.0 mA | -0.2 / -1.7 dB | M6 Vds 0.81 and 0.92 V |
| Bias | 0.56 mA | | |
| Total | 14.5 mA, 17.4 mW | S21 21.8 / 17.0 dB | |

The supply comes through 1 nH and 0.5 ohm. Each block carries MIM decap with a series rppd, which damps the resonance with the bond wire. The gain stage and the driver also carry plain MIM bypass, because a resistive supply impedance adds the same term to `out` in both ranges and pulls the step down. Every gate that sits at vdd for DC reaches it through an rppd and MIM low-pass with its corner under 0.3 GHz.

## Range control

M3's drain feeds four equal cascode slots. Each slot has a load-side device to `out` and a dump-side device to vdd, and exactly one of the pair is on. High gain puts all four slots on the load side, low gain leaves one. M3 sees the same cascode node in both ranges, so its bias, its input impedance and the supply current do not change, and the step is set by geometry. It is 12.04 dB ideally and 10.4 to 11.1 dB as built, over the corners. The driver is AC-coupled with a time constant under 4 ns.

## Bias

A beta multiplier with an rppd R_b sets I_ref, and PMOS mirrors feed three replicas at 1/32 of their RF devices, each at the RF device's finger width. The replicas of M1 and M3 are cascoded by 1/32 copies of their cascodes, with gates low-passed from vdd. M1's replica has a source resistor for the coils' DC drop. The start-up is static: a weak pull-up charges a node that injects current into the loop while the NMOS diode voltage is low, and a sense device with the diode's threshold empties that node once the loop runs. It also starts the loop in an operating point found with the supply already at its final value.
