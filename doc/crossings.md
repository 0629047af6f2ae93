# Crossings

Written by `make crossings` (`umbar/crossings.py`) on commit b39cd3e.
Every figure is from the schematic.
Each crossing runs the `sp`, `noise`, `startup` and `op` benches once, with the ground model of the benches.
The `op` bench gives each RF device's drain-source voltage over the model's saturation voltage (margin, mV).
signoff sim exits with 1 where a row is missed, including a row that the specification sets at typical only (power).

| Crossing | Conditions | Every bench gave figures | signoff sim exit |
|---|---|---|---|
| slow_cold | ss, wcs passives, -40 C, 1.08 V (slow and cold, a corner of the lock) | yes | 0 |
| fast_hot_low | ff, bcs passives, 85 C, 1.08 V (fast and hot at low supply) | yes | 0 |
| fast_hot_high | ff, bcs passives, 85 C, 1.32 V (fast and hot at high supply) | yes | 1 |
| slow_bcs_cold | ss, bcs passives, -40 C, 1.08 V (passives against transistors) | yes | 0 |
| slow_bcs_hot | ss, bcs passives, 85 C, 1.08 V (passives against transistors) | yes | 0 |
| fast_wcs_hot_low | ff, wcs passives, 85 C, 1.08 V (passives against transistors) | yes | 0 |
| fast_wcs_hot_high | ff, wcs passives, 85 C, 1.32 V (passives against transistors) | yes | 0 |
| tt_ground_double | tt, 1.2 V, 27 C, with 0.2 nH on every ground pin | yes | 0 |

## slow_cold

`signoff sim benches/crossings.toml sp noise startup op --corner slow_cold --samples 0 --out build/crossings/slow_cold -j 8` exited with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 16.66 |
| sp | s11_high_max_db | -10.96 |
| sp | k_high_min | 3.101 |
| sp | delta_high_max | 0.637 |
| sp | s21_high_centre_db | 19.6 |
| sp | s11_low_max_db | -12.14 |
| sp | k_low_min | 11.37 |
| sp | delta_low_max | 0.6382 |
| sp | s21_low_centre_db | 6.441 |
| sp | step_db | 13.16 |
| noise | nf_high_max_db | 2.36 |
| noise | nf_low_max_db | 5.283 |
| startup | settle_error_pct | 1.433e-09 |
| startup | power_mw | 12.09 |
| startup | supply_final_ma | 11.2 |
| op | m1_margin_mv | 158.2 |
| op | m2_margin_mv | 308 |
| op | m3_margin_mv | 171.8 |
| op | cascode_margin_mv | 340.3 |
| op | m6_margin_mv | 502.1 |
| op | m2_vds_mv | 496.9 |
| op | m2_vdsat_mv | 188.9 |
| op | supply_ma | 11.2 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 16.659 | dB | slow_cold | 16.659 | 16.659 | met on the schematic |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.3604 | dB | slow_cold | 2.3604 | 2.3604 | met on the schematic |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.3604 | dB | slow_cold | 2.3604 | 2.3604 | met on the schematic (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.958 | dB | slow_cold | -10.958 | -10.958 | met on the schematic |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -12.139 | dB | slow_cold | -12.139 | -12.139 | met on the schematic |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 3.1006 |  | slow_cold | 3.1006 | 3.1006 | met on the schematic |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.63696 |  | slow_cold | 0.63696 | 0.63696 | met on the schematic |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 11.365 |  | slow_cold | 11.365 | 11.365 | met on the schematic |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.63819 |  | slow_cold | 0.63819 | 0.63819 | met on the schematic |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 13.155 | dB | slow_cold | 13.155 | 13.155 | met on the schematic |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 1.4331e-09 | % | slow_cold | 1.4331e-09 | 1.4331e-09 | met on the schematic |
| Supply power, high-gain range, at typical | at most 28 | 12.091 | mW | slow_cold | 12.091 | 12.091 | met on the schematic |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.894 | dB | slow_cold temp=85 vdd=1.08 | 12.871 | 12.894 | met on the schematic |

## fast_hot_low

`signoff sim benches/crossings.toml sp noise startup op --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low -j 8` exited with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 19.55 |
| sp | s11_high_max_db | -13.72 |
| sp | k_high_min | 2.575 |
| sp | delta_high_max | 0.6598 |
| sp | s21_high_centre_db | 22.24 |
| sp | s11_low_max_db | -15.8 |
| sp | k_low_min | 9.088 |
| sp | delta_low_max | 0.6738 |
| sp | s21_low_centre_db | 10.22 |
| sp | step_db | 12.02 |
| noise | nf_high_max_db | 2.839 |
| noise | nf_low_max_db | 5.248 |
| startup | settle_error_pct | 8.493e-10 |
| startup | power_mw | 25.71 |
| startup | supply_final_ma | 23.81 |
| op | m1_margin_mv | 87.73 |
| op | m2_margin_mv | -43.78 |
| op | m3_margin_mv | 125 |
| op | cascode_margin_mv | 19.13 |
| op | m6_margin_mv | 151.2 |
| op | m2_vds_mv | 254.7 |
| op | m2_vdsat_mv | 298.5 |
| op | supply_ma | 23.81 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 19.552 | dB | fast_hot_low | 19.552 | 19.552 | met on the schematic |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.8389 | dB | fast_hot_low | 2.8389 | 2.8389 | met on the schematic |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.8389 | dB | fast_hot_low | 2.8389 | 2.8389 | met on the schematic (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -13.721 | dB | fast_hot_low | -13.721 | -13.721 | met on the schematic |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -15.8 | dB | fast_hot_low | -15.8 | -15.8 | met on the schematic |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.5745 |  | fast_hot_low | 2.5745 | 2.5745 | met on the schematic |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.65984 |  | fast_hot_low | 0.65984 | 0.65984 | met on the schematic |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 9.0878 |  | fast_hot_low | 9.0878 | 9.0878 | met on the schematic |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.67378 |  | fast_hot_low | 0.67378 | 0.67378 | met on the schematic |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.021 | dB | fast_hot_low | 12.021 | 12.021 | met on the schematic |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 8.4929e-10 | % | fast_hot_low | 8.4929e-10 | 8.4929e-10 | met on the schematic |
| Supply power, high-gain range, at typical | at most 28 | 25.714 | mW | fast_hot_low | 25.714 | 25.714 | met on the schematic |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 11.833 | dB | fast_hot_low temp=85 vdd=1.32 | 11.833 | 12.021 | met on the schematic |

## fast_hot_high

`signoff sim benches/crossings.toml sp noise startup op --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high -j 8` exited with 1.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 21.19 |
| sp | s11_high_max_db | -15.01 |
| sp | k_high_min | 1.978 |
| sp | delta_high_max | 0.6556 |
| sp | s21_high_centre_db | 23.82 |
| sp | s11_low_max_db | -15.89 |
| sp | k_low_min | 7.024 |
| sp | delta_low_max | 0.6739 |
| sp | s21_low_centre_db | 11.98 |
| sp | step_db | 11.83 |
| noise | nf_high_max_db | 2.605 |
| noise | nf_low_max_db | 4.695 |
| startup | settle_error_pct | 1.104e-08 |
| startup | power_mw | 35.38 |
| startup | supply_final_ma | 26.8 |
| op | m1_margin_mv | 277.7 |
| op | m2_margin_mv | -73 |
| op | m3_margin_mv | 320.1 |
| op | cascode_margin_mv | -3.453 |
| op | m6_margin_mv | 270.8 |
| op | m2_vds_mv | 242.8 |
| op | m2_vdsat_mv | 315.8 |
| op | supply_ma | 26.8 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 21.189 | dB | fast_hot_high | 21.189 | 21.189 | met on the schematic |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.6053 | dB | fast_hot_high | 2.6053 | 2.6053 | met on the schematic |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.6053 | dB | fast_hot_high | 2.6053 | 2.6053 | met on the schematic (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -15.011 | dB | fast_hot_high | -15.011 | -15.011 | met on the schematic |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -15.887 | dB | fast_hot_high | -15.887 | -15.887 | met on the schematic |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 1.9776 |  | fast_hot_high | 1.9776 | 1.9776 | met on the schematic |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.6556 |  | fast_hot_high | 0.6556 | 0.6556 | met on the schematic |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 7.0239 |  | fast_hot_high | 7.0239 | 7.0239 | met on the schematic |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.67391 |  | fast_hot_high | 0.67391 | 0.67391 | met on the schematic |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 11.833 | dB | fast_hot_high | 11.833 | 11.833 | met on the schematic |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 1.1044e-08 | % | fast_hot_high | 1.1044e-08 | 1.1044e-08 | met on the schematic |
| Supply power, high-gain range, at typical | at most 28 | 35.376 | mW | fast_hot_high | 35.376 | 35.376 | missed on the schematic |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 11.833 | dB | fast_hot_high temp=85 vdd=1.32 | 11.833 | 12.021 | met on the schematic |

## slow_bcs_cold

`signoff sim benches/crossings.toml sp noise startup op --corner slow_bcs_cold --samples 0 --out build/crossings/slow_bcs_cold -j 8` exited with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 20.91 |
| sp | s11_high_max_db | -12.5 |
| sp | k_high_min | 2.158 |
| sp | delta_high_max | 0.666 |
| sp | s21_high_centre_db | 23.78 |
| sp | s11_low_max_db | -14.83 |
| sp | k_low_min | 8.322 |
| sp | delta_low_max | 0.6782 |
| sp | s21_low_centre_db | 10.76 |
| sp | step_db | 13.02 |
| noise | nf_high_max_db | 2.002 |
| noise | nf_low_max_db | 3.754 |
| startup | settle_error_pct | 3.905e-09 |
| startup | power_mw | 16.66 |
| startup | supply_final_ma | 15.42 |
| op | m1_margin_mv | 102.9 |
| op | m2_margin_mv | 275.8 |
| op | m3_margin_mv | 119.1 |
| op | cascode_margin_mv | 309.9 |
| op | m6_margin_mv | 433 |
| op | m2_vds_mv | 486.1 |
| op | m2_vdsat_mv | 210.3 |
| op | supply_ma | 15.42 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 20.908 | dB | slow_bcs_cold | 20.908 | 20.908 | met on the schematic |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.0023 | dB | slow_bcs_cold | 2.0023 | 2.0023 | met on the schematic |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.0023 | dB | slow_bcs_cold | 2.0023 | 2.0023 | met on the schematic (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -12.5 | dB | slow_bcs_cold | -12.5 | -12.5 | met on the schematic |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -14.827 | dB | slow_bcs_cold | -14.827 | -14.827 | met on the schematic |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.1581 |  | slow_bcs_cold | 2.1581 | 2.1581 | met on the schematic |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.666 |  | slow_bcs_cold | 0.666 | 0.666 | met on the schematic |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 8.3221 |  | slow_bcs_cold | 8.3221 | 8.3221 | met on the schematic |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.67824 |  | slow_bcs_cold | 0.67824 | 0.67824 | met on the schematic |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 13.021 | dB | slow_bcs_cold | 13.021 | 13.021 | met on the schematic |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 3.9049e-09 | % | slow_bcs_cold | 3.9049e-09 | 3.9049e-09 | met on the schematic |
| Supply power, high-gain range, at typical | at most 28 | 16.658 | mW | slow_bcs_cold | 16.658 | 16.658 | met on the schematic |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.612 | dB | slow_bcs_cold temp=85 vdd=1.08 | 12.554 | 12.612 | met on the schematic |

## slow_bcs_hot

`signoff sim benches/crossings.toml sp noise startup op --corner slow_bcs_hot --samples 0 --out build/crossings/slow_bcs_hot -j 8` exited with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 20.4 |
| sp | s11_high_max_db | -13.21 |
| sp | k_high_min | 2.813 |
| sp | delta_high_max | 0.6633 |
| sp | s21_high_centre_db | 23.13 |
| sp | s11_low_max_db | -15.4 |
| sp | k_low_min | 10.43 |
| sp | delta_low_max | 0.6744 |
| sp | s21_low_centre_db | 10.52 |
| sp | step_db | 12.61 |
| noise | nf_high_max_db | 2.928 |
| noise | nf_low_max_db | 5.199 |
| startup | settle_error_pct | 4.154e-10 |
| startup | power_mw | 23.44 |
| startup | supply_final_ma | 21.7 |
| op | m1_margin_mv | 27.7 |
| op | m2_margin_mv | 102.9 |
| op | m3_margin_mv | 58.35 |
| op | cascode_margin_mv | 159.5 |
| op | m6_margin_mv | 227.4 |
| op | m2_vds_mv | 371.1 |
| op | m2_vdsat_mv | 268.2 |
| op | supply_ma | 21.7 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 20.399 | dB | slow_bcs_hot | 20.399 | 20.399 | met on the schematic |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.9276 | dB | slow_bcs_hot | 2.9276 | 2.9276 | met on the schematic |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.9276 | dB | slow_bcs_hot | 2.9276 | 2.9276 | met on the schematic (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -13.213 | dB | slow_bcs_hot | -13.213 | -13.213 | met on the schematic |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -15.396 | dB | slow_bcs_hot | -15.396 | -15.396 | met on the schematic |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.8135 |  | slow_bcs_hot | 2.8135 | 2.8135 | met on the schematic |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.66334 |  | slow_bcs_hot | 0.66334 | 0.66334 | met on the schematic |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 10.432 |  | slow_bcs_hot | 10.432 | 10.432 | met on the schematic |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.67442 |  | slow_bcs_hot | 0.67442 | 0.67442 | met on the schematic |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.612 | dB | slow_bcs_hot | 12.612 | 12.612 | met on the schematic |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 4.1542e-10 | % | slow_bcs_hot | 4.1542e-10 | 4.1542e-10 | met on the schematic |
| Supply power, high-gain range, at typical | at most 28 | 23.438 | mW | slow_bcs_hot | 23.438 | 23.438 | met on the schematic |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.612 | dB | slow_bcs_hot temp=85 vdd=1.08 | 12.554 | 12.612 | met on the schematic |

## fast_wcs_hot_low

`signoff sim benches/crossings.toml sp noise startup op --corner fast_wcs_hot_low --samples 0 --out build/crossings/fast_wcs_hot_low -j 8` exited with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 17.35 |
| sp | s11_high_max_db | -12.22 |
| sp | k_high_min | 3.213 |
| sp | delta_high_max | 0.6222 |
| sp | s21_high_centre_db | 20.12 |
| sp | s11_low_max_db | -14.03 |
| sp | k_low_min | 11.04 |
| sp | delta_low_max | 0.6258 |
| sp | s21_low_centre_db | 7.533 |
| sp | step_db | 12.59 |
| noise | nf_high_max_db | 3.071 |
| noise | nf_low_max_db | 6.188 |
| startup | settle_error_pct | 2.883e-08 |
| startup | power_mw | 18.79 |
| startup | supply_final_ma | 17.4 |
| op | m1_margin_mv | 165.5 |
| op | m2_margin_mv | 4.372 |
| op | m3_margin_mv | 195.6 |
| op | cascode_margin_mv | 64.3 |
| op | m6_margin_mv | 236.9 |
| op | m2_vds_mv | 271.8 |
| op | m2_vdsat_mv | 267.4 |
| op | supply_ma | 17.4 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 17.345 | dB | fast_wcs_hot_low | 17.345 | 17.345 | met on the schematic |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 3.0711 | dB | fast_wcs_hot_low | 3.0711 | 3.0711 | met on the schematic |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 3.0711 | dB | fast_wcs_hot_low | 3.0711 | 3.0711 | met on the schematic (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -12.222 | dB | fast_wcs_hot_low | -12.222 | -12.222 | met on the schematic |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -14.028 | dB | fast_wcs_hot_low | -14.028 | -14.028 | met on the schematic |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 3.2134 |  | fast_wcs_hot_low | 3.2134 | 3.2134 | met on the schematic |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62223 |  | fast_wcs_hot_low | 0.62223 | 0.62223 | met on the schematic |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 11.045 |  | fast_wcs_hot_low | 11.045 | 11.045 | met on the schematic |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62584 |  | fast_wcs_hot_low | 0.62584 | 0.62584 | met on the schematic |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.59 | dB | fast_wcs_hot_low | 12.59 | 12.59 | met on the schematic |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 2.883e-08 | % | fast_wcs_hot_low | 2.883e-08 | 2.883e-08 | met on the schematic |
| Supply power, high-gain range, at typical | at most 28 | 18.787 | mW | fast_wcs_hot_low | 18.787 | 18.787 | met on the schematic |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.59 | dB | fast_wcs_hot_low temp=85 vdd=1.08 | 12.458 | 12.59 | met on the schematic |

## fast_wcs_hot_high

`signoff sim benches/crossings.toml sp noise startup op --corner fast_wcs_hot_high --samples 0 --out build/crossings/fast_wcs_hot_high -j 8` exited with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 19.16 |
| sp | s11_high_max_db | -13.61 |
| sp | k_high_min | 2.567 |
| sp | delta_high_max | 0.6228 |
| sp | s21_high_centre_db | 21.87 |
| sp | s11_low_max_db | -15.76 |
| sp | k_low_min | 8.785 |
| sp | delta_low_max | 0.6269 |
| sp | s21_low_centre_db | 9.414 |
| sp | step_db | 12.46 |
| noise | nf_high_max_db | 2.832 |
| noise | nf_low_max_db | 5.484 |
| startup | settle_error_pct | 4.557e-09 |
| startup | power_mw | 25.95 |
| startup | supply_final_ma | 19.66 |
| op | m1_margin_mv | 359.7 |
| op | m2_margin_mv | -21.5 |
| op | m3_margin_mv | 393.1 |
| op | cascode_margin_mv | 45.03 |
| op | m6_margin_mv | 370 |
| op | m2_vds_mv | 260.1 |
| op | m2_vdsat_mv | 281.6 |
| op | supply_ma | 19.66 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 19.157 | dB | fast_wcs_hot_high | 19.157 | 19.157 | met on the schematic |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.8317 | dB | fast_wcs_hot_high | 2.8317 | 2.8317 | met on the schematic |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.8317 | dB | fast_wcs_hot_high | 2.8317 | 2.8317 | met on the schematic (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -13.611 | dB | fast_wcs_hot_high | -13.611 | -13.611 | met on the schematic |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -15.759 | dB | fast_wcs_hot_high | -15.759 | -15.759 | met on the schematic |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.567 |  | fast_wcs_hot_high | 2.567 | 2.567 | met on the schematic |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62275 |  | fast_wcs_hot_high | 0.62275 | 0.62275 | met on the schematic |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 8.7854 |  | fast_wcs_hot_high | 8.7854 | 8.7854 | met on the schematic |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62689 |  | fast_wcs_hot_high | 0.62689 | 0.62689 | met on the schematic |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.458 | dB | fast_wcs_hot_high | 12.458 | 12.458 | met on the schematic |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 4.557e-09 | % | fast_wcs_hot_high | 4.557e-09 | 4.557e-09 | met on the schematic |
| Supply power, high-gain range, at typical | at most 28 | 25.953 | mW | fast_wcs_hot_high | 25.953 | 25.953 | met on the schematic |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.59 | dB | fast_wcs_hot_high temp=85 vdd=1.08 | 12.458 | 12.59 | met on the schematic |

## tt_ground_double

`signoff sim benches/crossings.toml sp noise startup op --corner tt_ground_double --samples 0 --out build/crossings/tt_ground_double -j 8` exited with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 20.37 |
| sp | s11_high_max_db | -9.255 |
| sp | k_high_min | 1.012 |
| sp | delta_high_max | 0.6399 |
| sp | s21_high_centre_db | 23.14 |
| sp | s11_low_max_db | -10.34 |
| sp | k_low_min | 6.124 |
| sp | delta_low_max | 0.6481 |
| sp | s21_low_centre_db | 9.63 |
| sp | step_db | 13.51 |
| noise | nf_high_max_db | 2.475 |
| noise | nf_low_max_db | 4.883 |
| startup | settle_error_pct | 8.005e-10 |
| startup | power_mw | 21.27 |
| startup | supply_final_ma | 17.73 |
| op | m1_margin_mv | 233.2 |
| op | m2_margin_mv | 130.5 |
| op | m3_margin_mv | 256.9 |
| op | cascode_margin_mv | 180.8 |
| op | m6_margin_mv | 396.8 |
| op | m2_vds_mv | 374.2 |
| op | m2_vdsat_mv | 243.7 |
| op | supply_ma | 17.73 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 20.374 | dB | tt_ground_double | 20.374 | 20.374 | met on the schematic |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.4746 | dB | tt_ground_double | 2.4746 | 2.4746 | met on the schematic |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.4746 | dB | tt_ground_double | 2.4746 | 2.4746 | met on the schematic (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.2554 | dB | tt_ground_double | -9.2554 | -9.2554 | met on the schematic |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.338 | dB | tt_ground_double | -10.338 | -10.338 | met on the schematic |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 1.012 |  | tt_ground_double | 1.012 | 1.012 | met on the schematic |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.63991 |  | tt_ground_double | 0.63991 | 0.63991 | met on the schematic |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 6.1236 |  | tt_ground_double | 6.1236 | 6.1236 | met on the schematic |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.64811 |  | tt_ground_double | 0.64811 | 0.64811 | met on the schematic |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 13.51 | dB | tt_ground_double | 13.51 | 13.51 | met on the schematic |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 8.005e-10 | % | tt_ground_double | 8.005e-10 | 8.005e-10 | met on the schematic |
| Supply power, high-gain range, at typical | at most 28 | 21.271 | mW | tt_ground_double | 21.271 | 21.271 | met on the schematic |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 13.262 | dB | tt_ground_double temp=85 vdd=1.08 | 13.157 | 13.262 | met on the schematic |
