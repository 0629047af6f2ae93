# Crossings

Written by `make crossings` (`umbar/crossings.py`) on commit 6f6a209.
Each crossing runs the `sp`, `noise` and `startup` benches once on the netlists that `signoff/umbar.toml` lists,
which are the extraction of every drawn leaf, with the ground model of the benches.
The `op` bench runs on the schematic, because the extraction renumbers the devices that it probes.
It gives each RF device's drain-source voltage over the model's saturation voltage (margin, mV).
signoff sim exits with 1 where a row is missed, including a row that the specification sets at typical only (power).

| Crossing | Conditions | Every bench gave figures | signoff sim exit |
|---|---|---|---|
| slow_cold | ss, wcs passives, -40 C, 1.08 V (slow and cold, a corner of the lock) | yes | 0 |
| fast_hot_low | ff, bcs passives, 85 C, 1.08 V (fast and hot at low supply) | yes | 1 |
| fast_hot_high | ff, bcs passives, 85 C, 1.32 V (fast and hot at high supply) | yes | 1 |
| slow_bcs_cold | ss, bcs passives, -40 C, 1.08 V (passives against transistors) | yes | 0 |
| slow_bcs_hot | ss, bcs passives, 85 C, 1.08 V (passives against transistors) | yes | 0 |
| fast_wcs_hot_low | ff, wcs passives, 85 C, 1.08 V (passives against transistors) | yes | 0 |
| fast_wcs_hot_high | ff, wcs passives, 85 C, 1.32 V (passives against transistors) | yes | 1 |
| tt_ground_double | tt, 1.2 V, 27 C, with 0.2 nH on every ground pin | yes | 1 |

## slow_cold

`signoff sim benches/crossings.toml sp noise startup --corner slow_cold --samples 0 --out build/crossings/slow_cold -j 8` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_cold --samples 0 --out build/crossings/slow_cold_op -j 8 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 17.49 |
| sp | s11_high_max_db | -7.812 |
| sp | k_high_min | 2.934 |
| sp | delta_high_max | 0.6364 |
| sp | s21_high_centre_db | 20.7 |
| sp | s11_low_max_db | -9.298 |
| sp | k_low_min | 12.15 |
| sp | delta_low_max | 0.6459 |
| sp | s21_low_centre_db | 7.297 |
| sp | step_db | 13.41 |
| noise | nf_high_max_db | 2.214 |
| noise | nf_low_max_db | 4.913 |
| startup | settle_error_pct | 9.247e-10 |
| startup | power_mw | 14.16 |
| startup | supply_final_ma | 13.11 |
| op | m1_margin_mv | 157.2 |
| op | m2_margin_mv | 308 |
| op | m3_margin_mv | 119.4 |
| op | cascode_margin_mv | 338.1 |
| op | m6_margin_mv | 461.2 |
| op | m2_vds_mv | 496.9 |
| op | m2_vdsat_mv | 188.9 |
| op | supply_ma | 13.28 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 17.489 | dB | slow_cold | 17.489 | 17.489 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.2145 | dB | slow_cold | 2.2145 | 2.2145 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.2145 | dB | slow_cold | 2.2145 | 2.2145 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.8115 | dB | slow_cold | -7.8115 | -7.8115 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.2979 | dB | slow_cold | -9.2979 | -9.2979 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.9336 |  | slow_cold | 2.9336 | 2.9336 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.63641 |  | slow_cold | 0.63641 | 0.63641 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 12.152 |  | slow_cold | 12.152 | 12.152 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.64588 |  | slow_cold | 0.64588 | 0.64588 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 13.407 | dB | slow_cold | 13.407 | 13.407 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 9.2474e-10 | % | slow_cold | 9.2474e-10 | 9.2474e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 14.159 | mW | slow_cold | 14.159 | 14.159 | met |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 13.103 | dB | slow_cold temp=85 vdd=1.08 | 13.077 | 13.103 | met |

## fast_hot_low

`signoff sim benches/crossings.toml sp noise startup --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low -j 8` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low_op -j 8 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 19.43 |
| sp | s11_high_max_db | -10.96 |
| sp | k_high_min | 2.827 |
| sp | delta_high_max | 0.6881 |
| sp | s21_high_centre_db | 22.16 |
| sp | s11_low_max_db | -14.37 |
| sp | k_low_min | 11.35 |
| sp | delta_low_max | 0.703 |
| sp | s21_low_centre_db | 10.14 |
| sp | step_db | 12.03 |
| noise | nf_high_max_db | 2.644 |
| noise | nf_low_max_db | 5.095 |
| startup | settle_error_pct | 3.605e-09 |
| startup | power_mw | 29.66 |
| startup | supply_final_ma | 27.46 |
| op | m1_margin_mv | 86.01 |
| op | m2_margin_mv | -43.46 |
| op | m3_margin_mv | 46.57 |
| op | cascode_margin_mv | 13.98 |
| op | m6_margin_mv | 91.86 |
| op | m2_vds_mv | 254.8 |
| op | m2_vdsat_mv | 298.3 |
| op | supply_ma | 28.01 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 19.428 | dB | fast_hot_low | 19.428 | 19.428 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.6437 | dB | fast_hot_low | 2.6437 | 2.6437 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.6437 | dB | fast_hot_low | 2.6437 | 2.6437 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.958 | dB | fast_hot_low | -10.958 | -10.958 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -14.368 | dB | fast_hot_low | -14.368 | -14.368 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.8275 |  | fast_hot_low | 2.8275 | 2.8275 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68807 |  | fast_hot_low | 0.68807 | 0.68807 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 11.354 |  | fast_hot_low | 11.354 | 11.354 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.70298 |  | fast_hot_low | 0.70298 | 0.70298 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.026 | dB | fast_hot_low | 12.026 | 12.026 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 3.6046e-09 | % | fast_hot_low | 3.6046e-09 | 3.6046e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 29.661 | mW | fast_hot_low | 29.661 | 29.661 | missed |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 11.891 | dB | fast_hot_low temp=85 vdd=1.32 | 11.891 | 12.026 | met |

## fast_hot_high

`signoff sim benches/crossings.toml sp noise startup --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high -j 8` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high_op -j 8 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 21.66 |
| sp | s11_high_max_db | -13.05 |
| sp | k_high_min | 2.118 |
| sp | delta_high_max | 0.6802 |
| sp | s21_high_centre_db | 24.28 |
| sp | s11_low_max_db | -17.23 |
| sp | k_low_min | 8.302 |
| sp | delta_low_max | 0.7013 |
| sp | s21_low_centre_db | 12.39 |
| sp | step_db | 11.89 |
| noise | nf_high_max_db | 2.375 |
| noise | nf_low_max_db | 4.36 |
| startup | settle_error_pct | 5.255e-09 |
| startup | power_mw | 40.8 |
| startup | supply_final_ma | 30.91 |
| op | m1_margin_mv | 275.7 |
| op | m2_margin_mv | -72.66 |
| op | m3_margin_mv | 241.1 |
| op | cascode_margin_mv | -6.991 |
| op | m6_margin_mv | 207.4 |
| op | m2_vds_mv | 242.9 |
| op | m2_vdsat_mv | 315.6 |
| op | supply_ma | 31.55 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 21.664 | dB | fast_hot_high | 21.664 | 21.664 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.3746 | dB | fast_hot_high | 2.3746 | 2.3746 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.3746 | dB | fast_hot_high | 2.3746 | 2.3746 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -13.054 | dB | fast_hot_high | -13.054 | -13.054 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -17.229 | dB | fast_hot_high | -17.229 | -17.229 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.1177 |  | fast_hot_high | 2.1177 | 2.1177 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68017 |  | fast_hot_high | 0.68017 | 0.68017 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 8.3017 |  | fast_hot_high | 8.3017 | 8.3017 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.7013 |  | fast_hot_high | 0.7013 | 0.7013 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 11.891 | dB | fast_hot_high | 11.891 | 11.891 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 5.2547e-09 | % | fast_hot_high | 5.2547e-09 | 5.2547e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 40.802 | mW | fast_hot_high | 40.802 | 40.802 | missed |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 11.891 | dB | fast_hot_high temp=85 vdd=1.32 | 11.891 | 12.026 | met |

## slow_bcs_cold

`signoff sim benches/crossings.toml sp noise startup --corner slow_bcs_cold --samples 0 --out build/crossings/slow_bcs_cold -j 8` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_bcs_cold --samples 0 --out build/crossings/slow_bcs_cold_op -j 8 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 21 |
| sp | s11_high_max_db | -8.035 |
| sp | k_high_min | 1.917 |
| sp | delta_high_max | 0.6827 |
| sp | s21_high_centre_db | 24.11 |
| sp | s11_low_max_db | -10.27 |
| sp | k_low_min | 10.17 |
| sp | delta_low_max | 0.6992 |
| sp | s21_low_centre_db | 10.94 |
| sp | step_db | 13.16 |
| noise | nf_high_max_db | 1.884 |
| noise | nf_low_max_db | 3.622 |
| startup | settle_error_pct | 1.521e-09 |
| startup | power_mw | 19.41 |
| startup | supply_final_ma | 17.97 |
| op | m1_margin_mv | 101.6 |
| op | m2_margin_mv | 275.9 |
| op | m3_margin_mv | 59.16 |
| op | cascode_margin_mv | 306.1 |
| op | m6_margin_mv | 383.5 |
| op | m2_vds_mv | 486.1 |
| op | m2_vdsat_mv | 210.2 |
| op | supply_ma | 18.27 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 21.004 | dB | slow_bcs_cold | 21.004 | 21.004 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 1.8839 | dB | slow_bcs_cold | 1.8839 | 1.8839 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 1.8839 | dB | slow_bcs_cold | 1.8839 | 1.8839 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.0345 | dB | slow_bcs_cold | -8.0345 | -8.0345 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.275 | dB | slow_bcs_cold | -10.275 | -10.275 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 1.9171 |  | slow_bcs_cold | 1.9171 | 1.9171 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68266 |  | slow_bcs_cold | 0.68266 | 0.68266 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 10.166 |  | slow_bcs_cold | 10.166 | 10.166 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.69916 |  | slow_bcs_cold | 0.69916 | 0.69916 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 13.162 | dB | slow_bcs_cold | 13.162 | 13.162 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 1.5214e-09 | % | slow_bcs_cold | 1.5214e-09 | 1.5214e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 19.409 | mW | slow_bcs_cold | 19.409 | 19.409 | met |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.728 | dB | slow_bcs_cold temp=85 vdd=1.08 | 12.651 | 12.728 | met |

## slow_bcs_hot

`signoff sim benches/crossings.toml sp noise startup --corner slow_bcs_hot --samples 0 --out build/crossings/slow_bcs_hot -j 8` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_bcs_hot --samples 0 --out build/crossings/slow_bcs_hot_op -j 8 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 19.19 |
| sp | s11_high_max_db | -8.475 |
| sp | k_high_min | 2.432 |
| sp | delta_high_max | 0.6877 |
| sp | s21_high_centre_db | 22.13 |
| sp | s11_low_max_db | -10.89 |
| sp | k_low_min | 12.6 |
| sp | delta_low_max | 0.6996 |
| sp | s21_low_centre_db | 9.4 |
| sp | step_db | 12.73 |
| noise | nf_high_max_db | 2.853 |
| noise | nf_low_max_db | 5.514 |
| startup | settle_error_pct | 4.588e-10 |
| startup | power_mw | 26.98 |
| startup | supply_final_ma | 24.98 |
| op | m1_margin_mv | 26.56 |
| op | m2_margin_mv | 103.6 |
| op | m3_margin_mv | -11.33 |
| op | cascode_margin_mv | 163.5 |
| op | m6_margin_mv | 173.7 |
| op | m2_vds_mv | 371.6 |
| op | m2_vdsat_mv | 268 |
| op | supply_ma | 25.35 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 19.194 | dB | slow_bcs_hot | 19.194 | 19.194 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.8533 | dB | slow_bcs_hot | 2.8533 | 2.8533 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.8533 | dB | slow_bcs_hot | 2.8533 | 2.8533 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.4752 | dB | slow_bcs_hot | -8.4752 | -8.4752 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.892 | dB | slow_bcs_hot | -10.892 | -10.892 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.4324 |  | slow_bcs_hot | 2.4324 | 2.4324 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68768 |  | slow_bcs_hot | 0.68768 | 0.68768 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 12.597 |  | slow_bcs_hot | 12.597 | 12.597 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.6996 |  | slow_bcs_hot | 0.6996 | 0.6996 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.728 | dB | slow_bcs_hot | 12.728 | 12.728 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 4.5881e-10 | % | slow_bcs_hot | 4.5881e-10 | 4.5881e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 26.975 | mW | slow_bcs_hot | 26.975 | 26.975 | met |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.728 | dB | slow_bcs_hot temp=85 vdd=1.08 | 12.651 | 12.728 | met |

## fast_wcs_hot_low

`signoff sim benches/crossings.toml sp noise startup --corner fast_wcs_hot_low --samples 0 --out build/crossings/fast_wcs_hot_low -j 8` exited with 0, and `signoff sim benches/crossings.toml op --corner fast_wcs_hot_low --samples 0 --out build/crossings/fast_wcs_hot_low_op -j 8 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 18.31 |
| sp | s11_high_max_db | -9.469 |
| sp | k_high_min | 3.087 |
| sp | delta_high_max | 0.6293 |
| sp | s21_high_centre_db | 21.2 |
| sp | s11_low_max_db | -11.6 |
| sp | k_low_min | 11.54 |
| sp | delta_low_max | 0.6408 |
| sp | s21_low_centre_db | 8.449 |
| sp | step_db | 12.75 |
| noise | nf_high_max_db | 2.83 |
| noise | nf_low_max_db | 5.727 |
| startup | settle_error_pct | 4.128e-09 |
| startup | power_mw | 21.82 |
| startup | supply_final_ma | 20.2 |
| op | m1_margin_mv | 164.1 |
| op | m2_margin_mv | 4.534 |
| op | m3_margin_mv | 130.1 |
| op | cascode_margin_mv | 61.95 |
| op | m6_margin_mv | 187 |
| op | m2_vds_mv | 271.9 |
| op | m2_vdsat_mv | 267.3 |
| op | supply_ma | 20.52 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 18.315 | dB | fast_wcs_hot_low | 18.315 | 18.315 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.8302 | dB | fast_wcs_hot_low | 2.8302 | 2.8302 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.8302 | dB | fast_wcs_hot_low | 2.8302 | 2.8302 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.4688 | dB | fast_wcs_hot_low | -9.4688 | -9.4688 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -11.603 | dB | fast_wcs_hot_low | -11.603 | -11.603 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 3.0867 |  | fast_wcs_hot_low | 3.0867 | 3.0867 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62935 |  | fast_wcs_hot_low | 0.62935 | 0.62935 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 11.543 |  | fast_wcs_hot_low | 11.543 | 11.543 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.64079 |  | fast_wcs_hot_low | 0.64079 | 0.64079 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.75 | dB | fast_wcs_hot_low | 12.75 | 12.75 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 4.1278e-09 | % | fast_wcs_hot_low | 4.1278e-09 | 4.1278e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 21.818 | mW | fast_wcs_hot_low | 21.818 | 21.818 | met |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.75 | dB | fast_wcs_hot_low temp=85 vdd=1.08 | 12.651 | 12.75 | met |

## fast_wcs_hot_high

`signoff sim benches/crossings.toml sp noise startup --corner fast_wcs_hot_high --samples 0 --out build/crossings/fast_wcs_hot_high -j 8` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_wcs_hot_high --samples 0 --out build/crossings/fast_wcs_hot_high_op -j 8 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 20.28 |
| sp | s11_high_max_db | -10.64 |
| sp | k_high_min | 2.477 |
| sp | delta_high_max | 0.627 |
| sp | s21_high_centre_db | 23.05 |
| sp | s11_low_max_db | -13.34 |
| sp | k_low_min | 9.083 |
| sp | delta_low_max | 0.6412 |
| sp | s21_low_centre_db | 10.4 |
| sp | step_db | 12.65 |
| noise | nf_high_max_db | 2.594 |
| noise | nf_low_max_db | 5.012 |
| startup | settle_error_pct | 2.442e-09 |
| startup | power_mw | 29.99 |
| startup | supply_final_ma | 22.72 |
| op | m1_margin_mv | 358.3 |
| op | m2_margin_mv | -21.26 |
| op | m3_margin_mv | 329.4 |
| op | cascode_margin_mv | 47.95 |
| op | m6_margin_mv | 322.3 |
| op | m2_vds_mv | 260.2 |
| op | m2_vdsat_mv | 281.4 |
| op | supply_ma | 23.08 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 20.282 | dB | fast_wcs_hot_high | 20.282 | 20.282 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.5943 | dB | fast_wcs_hot_high | 2.5943 | 2.5943 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.5943 | dB | fast_wcs_hot_high | 2.5943 | 2.5943 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.641 | dB | fast_wcs_hot_high | -10.641 | -10.641 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -13.344 | dB | fast_wcs_hot_high | -13.344 | -13.344 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.4769 |  | fast_wcs_hot_high | 2.4769 | 2.4769 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62702 |  | fast_wcs_hot_high | 0.62702 | 0.62702 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 9.0832 |  | fast_wcs_hot_high | 9.0832 | 9.0832 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.64121 |  | fast_wcs_hot_high | 0.64121 | 0.64121 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.651 | dB | fast_wcs_hot_high | 12.651 | 12.651 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 2.4422e-09 | % | fast_wcs_hot_high | 2.4422e-09 | 2.4422e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 29.995 | mW | fast_wcs_hot_high | 29.995 | 29.995 | missed |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.75 | dB | fast_wcs_hot_high temp=85 vdd=1.08 | 12.651 | 12.75 | met |

## tt_ground_double

`signoff sim benches/crossings.toml sp noise startup --corner tt_ground_double --samples 0 --out build/crossings/tt_ground_double -j 8` exited with 1, and `signoff sim benches/crossings.toml op --corner tt_ground_double --samples 0 --out build/crossings/tt_ground_double_op -j 8 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 21.36 |
| sp | s11_high_max_db | -6.455 |
| sp | k_high_min | 0.4151 |
| sp | delta_high_max | 0.6507 |
| sp | s21_high_centre_db | 24.23 |
| sp | s11_low_max_db | -7 |
| sp | k_low_min | 2.921 |
| sp | delta_low_max | 0.6672 |
| sp | s21_low_centre_db | 10.94 |
| sp | step_db | 13.28 |
| noise | nf_high_max_db | 2.264 |
| noise | nf_low_max_db | 4.319 |
| startup | settle_error_pct | 6.837e-10 |
| startup | power_mw | 24.78 |
| startup | supply_final_ma | 20.65 |
| op | m1_margin_mv | 231.8 |
| op | m2_margin_mv | 130.6 |
| op | m3_margin_mv | 192.7 |
| op | cascode_margin_mv | 176.1 |
| op | m6_margin_mv | 346.2 |
| op | m2_vds_mv | 374.2 |
| op | m2_vdsat_mv | 243.6 |
| op | supply_ma | 21 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 21.359 | dB | tt_ground_double | 21.359 | 21.359 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.2641 | dB | tt_ground_double | 2.2641 | 2.2641 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.2641 | dB | tt_ground_double | 2.2641 | 2.2641 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -6.4551 | dB | tt_ground_double | -6.4551 | -6.4551 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.0002 | dB | tt_ground_double | -7.0002 | -7.0002 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 0.41512 |  | tt_ground_double | 0.41512 | 0.41512 | missed |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.65075 |  | tt_ground_double | 0.65075 | 0.65075 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.9208 |  | tt_ground_double | 2.9208 | 2.9208 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.66718 |  | tt_ground_double | 0.66718 | 0.66718 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 13.284 | dB | tt_ground_double | 13.284 | 13.284 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 6.8368e-10 | % | tt_ground_double | 6.8368e-10 | 6.8368e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 24.785 | mW | tt_ground_double | 24.785 | 24.785 | met |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 13.076 | dB | tt_ground_double temp=85 vdd=1.08 | 12.945 | 13.076 | met |
