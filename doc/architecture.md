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
| `umbar_input` | `gate source drain load peak bias vdd vss` | DC-block MIM, M1 (16 RF cells, 192u), M2 cascode (8 RF cells, 128u) with its gate low-passed from vdd, R1 (rppd) from `peak` to `load`, M1's gate feed (rhigh, 16.5 kohm) from `bias`, damped decap |
| `umbar_gain` | `in out peak range bias vdd vss` | coupling MIM and feed, M3 (8 RF cells, 128u), four cascode slots of one load-side and one dump-side device each, range inverter, low-passed gate lines, R_L (rppd) from `peak` to `out`, decap |
| `umbar_driver` | `in out bias vdd vss` | 2.9 pF coupling MIM, 1 kohm rppd feed, M6 (8 RF cells, 128u), R_D (rppd) from vdd, output MIM, decap |
| `umbar_bias` | `bias_input bias_gain bias_driver vdd vss` | beta multiplier with rppd R_b, static start-up, PMOS mirrors, cascoded replicas of M1, M3 and M6 at 1/32 |
| `umbar_core` | `gate source drain load peak_input peak_gain rf_out range vdd vss` | the four blocks |
| `umbar_coils` | `pad gate source drain load peak_input peak_gain vdd vss` | Lg, Ls, transformer, Lp1, Lp2, each an `L` with a series `R` for its Q at 6.75 GHz |
| `umbar` | `rf_in rf_out range vdd vss` | `umbar_core` and `umbar_coils` |

## Change: shunt-peaking coils

The resistive stages cannot give the budgeted gain on this kit. The first cut measured, at tt and 7.5 GHz, +4.4 dB from the source to `load` (plan +7 dB) and +2.3 dB through the gain stage and driver (plan +7 dB). The limits are the headroom rules, which cap R1's drop and I R_L at about 0.35 V and 0.3 V, and gm/Id of about 6 at the current densities that keep the input capacitance low. The whole amplifier gave S21 of 10.4 dB at 7.5 GHz and 12.4 dB at 6.75 GHz.

We add two coils in series with the stage loads, on the supply side:
- Lp1 of 1.0 nH from vdd to `peak_input`, in series with R1 (55 ohm).
- Lp2 of 1.2 nH from vdd to `peak_gain`, in series with R_L (66 ohm).

Each coil has Q = 10 at 6.75 GHz (4.2 and 5.1 ohm of series resistance), like the other coils, and sits in `umbar_coils`. The driver keeps its plain R_D, because the 50 ohm port sets most of its load. With both coils the whole amplifier gave 19.0 dB at 7.5 GHz and 20.4 dB at 6.75 GHz at tt in a scratch run, with k above 4 and a step of 11.1 dB.

The coils' series resistance carries DC, so the headroom rules count it: R1's drop plus Lp1's (about 26 mV) stays at least 0.1 V under M2's threshold at every corner, and R_L's drop plus Lp2's (about 20 mV) stays at most 0.3 V and under the cascodes' threshold.

## Budgets

| Block | Current | Gain at 7.5 GHz, tt | Headroom at slow_cold, 1.08 V |
|---|---|---|---|
| Input network and stage | 6.3 mA | Vs to `load`, about +6.5 dB with Lp1 | R1 and Lp1 drop 0.38 V, 0.15 V under M2's Vth; M1 Vds 0.27 V |
| Gain stage | 4.1 mA | about +5 dB high, -6.5 dB low with Lp2 | I R_L about 0.3 V, M3 Vds 0.30 V |
| Driver | 4.3 mA | about +0.1 dB into the port | R_D drop 0.4 V, M6 Vds 0.65 V |
| Bias | 0.6 mA | | one diode drop plus one saturation voltage a branch |
| Total | 15.3 mA, 18.4 mW | S21 about 19 / 8 dB | |

The supply comes through 1 nH and 0.5 ohm. Each block carries MIM decap with a series rppd, which holds the resonance with the bond wire to a Q of about 2. The gain stage and the driver also carry plain MIM bypass, because a resistive supply impedance adds the same term to `out` in both ranges and pulls the step down. Every gate that sits at vdd for DC reaches it through an rppd and MIM low-pass with its corner under 0.3 GHz.

## Range control

M3's drain feeds four equal cascode slots. Each slot has a load-side device to `out` and a dump-side device to vdd, and exactly one of the pair is on. High gain puts all four slots on the load side, low gain leaves one. M3 sees the same cascode node in both ranges, so its bias, its input impedance and the supply current do not change, and the step is set by geometry (12.04 dB ideally, about 11.1 dB with the loading of `out`). The driver is AC-coupled with a time constant under 4 ns.

## Bias

A beta multiplier with an rppd R_b sets I_ref, and PMOS mirrors feed three replicas at 1/32 of their RF devices, each at the RF device's finger width. The replicas of M1 and M3 are cascoded by 1/32 copies of their cascodes, with gates low-passed from vdd. M1's replica has a source resistor for the coils' DC drop. The start-up is static: a weak pull-up charges a node that injects current into the loop while the NMOS diode voltage is low, and a sense device with the diode's threshold empties that node once the loop runs. It also starts the loop in an operating point found with the supply already at its final value.
