# Crossings

Written by `make crossings` (`umbar/crossings.py`) on commit daa2531.
Each crossing runs the `sp`, `noise` and `startup` benches once on the netlists that `signoff/umbar.toml` lists,
which are the extraction of every drawn leaf, with the ground model of the benches.
The `op` bench runs on the schematic, because the extraction renumbers the devices that it probes.
It gives each RF device's drain-source voltage over the model's saturation voltage (margin, mV).
signoff sim exits with 1 where a row is missed, including a row that the specification sets at typical only (power).

| Crossing | Conditions | Every bench gave figures | signoff sim exit |
|---|---|---|---|
| slow_cold | ss, wcs passives, -40 C, 1.08 V (slow and cold, a corner of the lock) | yes | 0 |
| fast_hot_low | ff, bcs passives, 85 C, 1.08 V (fast and hot at low supply) | yes | 0 |
| fast_hot_high | ff, bcs passives, 85 C, 1.32 V (fast and hot at high supply) | yes | 1 |
| slow_bcs_cold | ss, bcs passives, -40 C, 1.08 V (passives against transistors) | yes | 0 |
| slow_bcs_hot | ss, bcs passives, 85 C, 1.08 V (passives against transistors) | yes | 0 |
| fast_wcs_hot_low | ff, wcs passives, 85 C, 1.08 V (passives against transistors) | yes | 1 |
| fast_wcs_hot_high | ff, wcs passives, 85 C, 1.32 V (passives against transistors) | yes | 1 |
| tt_ground_double | tt, 1.2 V, 27 C, with 0.2 nH on every ground pin | yes | 0 |

## slow_cold

`signoff sim benches/crossings.toml sp noise startup --corner slow_cold --samples 0 --out build/crossings/slow_cold -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_cold --samples 0 --out build/crossings/slow_cold_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 17.14 |
| sp | s21_high_spread_db | 2.792 |
| sp | s21_high_wlan_db | 2.959 |
| sp | s11_high_max_db | -7.77 |
| sp | k_high_min | 7.168 |
| sp | delta_high_max | 0.6279 |
| sp | s21_high_centre_db | 18.92 |
| sp | s11_low_max_db | -7.902 |
| sp | k_low_min | 29.08 |
| sp | delta_low_max | 0.6311 |
| sp | s21_low_centre_db | 6.516 |
| sp | step_db | 12.4 |
| noise | nf_high_max_db | 2.4 |
| noise | nf_low_max_db | 5.117 |
| startup | settle_error_pct | 1.396e-09 |
| startup | power_mw | 12.56 |
| startup | supply_final_ma | 11.63 |
| op | m1_margin_mv | 159.8 |
| op | m2_margin_mv | 319.5 |
| op | m3_margin_mv | 126.4 |
| op | cascode_margin_mv | 354.6 |
| op | m6_margin_mv | 426.4 |
| op | m2_vds_mv | 507.9 |
| op | m2_vdsat_mv | 188.4 |
| op | supply_ma | 11.63 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 17.142 | dB | slow_cold | 17.142 | 17.142 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.4003 | dB | slow_cold | 2.4003 | 2.4003 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.4003 | dB | slow_cold | 2.4003 | 2.4003 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.7699 | dB | slow_cold | -7.7699 | -7.7699 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.9022 | dB | slow_cold | -7.9022 | -7.9022 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 7.1682 |  | slow_cold | 7.1682 | 7.1682 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62793 |  | slow_cold | 0.62793 | 0.62793 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 29.081 |  | slow_cold | 29.081 | 29.081 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.63109 |  | slow_cold | 0.63109 | 0.63109 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.404 | dB | slow_cold | 12.404 | 12.404 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 1.396e-09 | % | slow_cold | 1.396e-09 | 1.396e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 12.559 | mW | slow_cold | 12.559 | 12.559 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.7917 | dB | slow_cold | 2.7917 | 2.7917 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.9589 | dB | slow_cold | 2.9589 | 2.9589 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.265 | dB | slow_cold temp=85 vdd=1.32 | 12.179 | 12.265 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 2.3001 |  | slow_cold bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 2.3001 | 14.005 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -7.3285 | dB | slow_cold bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -7.9154 | -7.3285 | met |

## fast_hot_low

`signoff sim benches/crossings.toml sp noise startup --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 19.67 |
| sp | s21_high_spread_db | 2.727 |
| sp | s21_high_wlan_db | 2.841 |
| sp | s11_high_max_db | -9.355 |
| sp | k_high_min | 5.645 |
| sp | delta_high_max | 0.6811 |
| sp | s21_high_centre_db | 21.41 |
| sp | s11_low_max_db | -10.14 |
| sp | k_low_min | 20.88 |
| sp | delta_low_max | 0.6868 |
| sp | s21_low_centre_db | 9.83 |
| sp | step_db | 11.58 |
| noise | nf_high_max_db | 2.711 |
| noise | nf_low_max_db | 4.977 |
| startup | settle_error_pct | 6.999e-10 |
| startup | power_mw | 26.05 |
| startup | supply_final_ma | 24.12 |
| op | m1_margin_mv | 99.62 |
| op | m2_margin_mv | -13.14 |
| op | m3_margin_mv | 62.48 |
| op | cascode_margin_mv | 50 |
| op | m6_margin_mv | 55.27 |
| op | m2_vds_mv | 280.2 |
| op | m2_vdsat_mv | 293.4 |
| op | supply_ma | 24.12 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 19.673 | dB | fast_hot_low | 19.673 | 19.673 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.7109 | dB | fast_hot_low | 2.7109 | 2.7109 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.7109 | dB | fast_hot_low | 2.7109 | 2.7109 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.3553 | dB | fast_hot_low | -9.3553 | -9.3553 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.139 | dB | fast_hot_low | -10.139 | -10.139 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 5.645 |  | fast_hot_low | 5.645 | 5.645 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68112 |  | fast_hot_low | 0.68112 | 0.68112 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 20.88 |  | fast_hot_low | 20.88 | 20.88 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68685 |  | fast_hot_low | 0.68685 | 0.68685 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 11.579 | dB | fast_hot_low | 11.579 | 11.579 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 6.9986e-10 | % | fast_hot_low | 6.9986e-10 | 6.9986e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 26.05 | mW | fast_hot_low | 26.05 | 26.05 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.7274 | dB | fast_hot_low | 2.7274 | 2.7274 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.8412 | dB | fast_hot_low | 2.8412 | 2.8412 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 11.579 | dB | fast_hot_low temp=85 vdd=1.08 | 11.579 | 11.644 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 2.5882 |  | fast_hot_low bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 2.5882 | 14.599 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -8.592 | dB | fast_hot_low bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -9.7856 | -8.592 | met |

## fast_hot_high

`signoff sim benches/crossings.toml sp noise startup --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high -j 4` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 22.21 |
| sp | s21_high_spread_db | 2.954 |
| sp | s21_high_wlan_db | 3.151 |
| sp | s11_high_max_db | -10.3 |
| sp | k_high_min | 4.475 |
| sp | delta_high_max | 0.6757 |
| sp | s21_high_centre_db | 24.03 |
| sp | s11_low_max_db | -11.28 |
| sp | k_low_min | 16.51 |
| sp | delta_low_max | 0.6839 |
| sp | s21_low_centre_db | 12.38 |
| sp | step_db | 11.64 |
| noise | nf_high_max_db | 2.42 |
| noise | nf_low_max_db | 4.227 |
| startup | settle_error_pct | 7.834e-10 |
| startup | power_mw | 35.81 |
| startup | supply_final_ma | 27.13 |
| op | m1_margin_mv | 293.8 |
| op | m2_margin_mv | -36.49 |
| op | m3_margin_mv | 260.7 |
| op | cascode_margin_mv | 35.45 |
| op | m6_margin_mv | 166.1 |
| op | m2_vds_mv | 271.9 |
| op | m2_vdsat_mv | 308.4 |
| op | supply_ma | 27.12 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 22.21 | dB | fast_hot_high | 22.21 | 22.21 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.4196 | dB | fast_hot_high | 2.4196 | 2.4196 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.4196 | dB | fast_hot_high | 2.4196 | 2.4196 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.302 | dB | fast_hot_high | -10.302 | -10.302 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -11.282 | dB | fast_hot_high | -11.282 | -11.282 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 4.4747 |  | fast_hot_high | 4.4747 | 4.4747 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.67574 |  | fast_hot_high | 0.67574 | 0.67574 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 16.51 |  | fast_hot_high | 16.51 | 16.51 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68386 |  | fast_hot_high | 0.68386 | 0.68386 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 11.644 | dB | fast_hot_high | 11.644 | 11.644 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 7.8337e-10 | % | fast_hot_high | 7.8337e-10 | 7.8337e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 35.807 | mW | fast_hot_high | 35.807 | 35.807 | missed |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.9545 | dB | fast_hot_high | 2.9545 | 2.9545 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 3.1515 | dB | fast_hot_high | 3.1515 | 3.1515 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 11.579 | dB | fast_hot_high temp=85 vdd=1.08 | 11.579 | 11.644 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 1.8428 |  | fast_hot_high bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 1.8428 | 10.322 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -9.533 | dB | fast_hot_high bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -10.911 | -9.533 | met |

## slow_bcs_cold

`signoff sim benches/crossings.toml sp noise startup --corner slow_bcs_cold --samples 0 --out build/crossings/slow_bcs_cold -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_bcs_cold --samples 0 --out build/crossings/slow_bcs_cold_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 20.95 |
| sp | s21_high_spread_db | 2.369 |
| sp | s21_high_wlan_db | 2.346 |
| sp | s11_high_max_db | -7.464 |
| sp | k_high_min | 4.719 |
| sp | delta_high_max | 0.675 |
| sp | s21_high_centre_db | 22.64 |
| sp | s11_low_max_db | -8.145 |
| sp | k_low_min | 19.25 |
| sp | delta_low_max | 0.6814 |
| sp | s21_low_centre_db | 10.2 |
| sp | step_db | 12.44 |
| noise | nf_high_max_db | 1.994 |
| noise | nf_low_max_db | 3.726 |
| startup | settle_error_pct | 1.728e-09 |
| startup | power_mw | 17.21 |
| startup | supply_final_ma | 15.93 |
| op | m1_margin_mv | 106 |
| op | m2_margin_mv | 292.7 |
| op | m3_margin_mv | 67.79 |
| op | cascode_margin_mv | 329.3 |
| op | m6_margin_mv | 347 |
| op | m2_vds_mv | 502 |
| op | m2_vdsat_mv | 209.3 |
| op | supply_ma | 15.93 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 20.947 | dB | slow_bcs_cold | 20.947 | 20.947 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 1.9939 | dB | slow_bcs_cold | 1.9939 | 1.9939 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 1.9939 | dB | slow_bcs_cold | 1.9939 | 1.9939 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.464 | dB | slow_bcs_cold | -7.464 | -7.464 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.1451 | dB | slow_bcs_cold | -8.1451 | -8.1451 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 4.7188 |  | slow_bcs_cold | 4.7188 | 4.7188 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.67504 |  | slow_bcs_cold | 0.67504 | 0.67504 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 19.247 |  | slow_bcs_cold | 19.247 | 19.247 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.6814 |  | slow_bcs_cold | 0.6814 | 0.6814 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.441 | dB | slow_bcs_cold | 12.441 | 12.441 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 1.7278e-09 | % | slow_bcs_cold | 1.7278e-09 | 1.7278e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 17.207 | mW | slow_bcs_cold | 17.207 | 17.207 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.3691 | dB | slow_bcs_cold | 2.3691 | 2.3691 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.3463 | dB | slow_bcs_cold | 2.3463 | 2.3463 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.173 | dB | slow_bcs_cold temp=85 vdd=1.32 | 11.975 | 12.173 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 1.9089 |  | slow_bcs_cold bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 1.9089 | 11.706 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -6.8528 | dB | slow_bcs_cold bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -7.7885 | -6.8528 | met |

## slow_bcs_hot

`signoff sim benches/crossings.toml sp noise startup --corner slow_bcs_hot --samples 0 --out build/crossings/slow_bcs_hot -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_bcs_hot --samples 0 --out build/crossings/slow_bcs_hot_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 19.09 |
| sp | s21_high_spread_db | 2.293 |
| sp | s21_high_wlan_db | 2.29 |
| sp | s11_high_max_db | -7.795 |
| sp | k_high_min | 5.663 |
| sp | delta_high_max | 0.6774 |
| sp | s21_high_centre_db | 20.71 |
| sp | s11_low_max_db | -8.439 |
| sp | k_low_min | 22.16 |
| sp | delta_low_max | 0.6821 |
| sp | s21_low_centre_db | 8.73 |
| sp | step_db | 11.98 |
| noise | nf_high_max_db | 2.983 |
| noise | nf_low_max_db | 5.539 |
| startup | settle_error_pct | 3.55e-10 |
| startup | power_mw | 24.28 |
| startup | supply_final_ma | 22.48 |
| op | m1_margin_mv | 28.85 |
| op | m2_margin_mv | 121.7 |
| op | m3_margin_mv | -5.935 |
| op | cascode_margin_mv | 187.5 |
| op | m6_margin_mv | 117.8 |
| op | m2_vds_mv | 389.7 |
| op | m2_vdsat_mv | 268.1 |
| op | supply_ma | 22.48 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 19.092 | dB | slow_bcs_hot | 19.092 | 19.092 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.9832 | dB | slow_bcs_hot | 2.9832 | 2.9832 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.9832 | dB | slow_bcs_hot | 2.9832 | 2.9832 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.7946 | dB | slow_bcs_hot | -7.7946 | -7.7946 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.439 | dB | slow_bcs_hot | -8.439 | -8.439 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 5.6631 |  | slow_bcs_hot | 5.6631 | 5.6631 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.67745 |  | slow_bcs_hot | 0.67745 | 0.67745 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 22.163 |  | slow_bcs_hot | 22.163 | 22.163 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68214 |  | slow_bcs_hot | 0.68214 | 0.68214 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 11.975 | dB | slow_bcs_hot | 11.975 | 11.975 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 3.5503e-10 | % | slow_bcs_hot | 3.5503e-10 | 3.5503e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 24.278 | mW | slow_bcs_hot | 24.278 | 24.278 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.2935 | dB | slow_bcs_hot | 2.2935 | 2.2935 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.2899 | dB | slow_bcs_hot | 2.2899 | 2.2899 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.173 | dB | slow_bcs_hot temp=85 vdd=1.32 | 11.975 | 12.173 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 2.6773 |  | slow_bcs_hot bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | 2.6773 | 16.244 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -7.1043 | dB | slow_bcs_hot bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -8.1268 | -7.1043 | met |

## fast_wcs_hot_low

`signoff sim benches/crossings.toml sp noise startup --corner fast_wcs_hot_low --samples 0 --out build/crossings/fast_wcs_hot_low -j 4` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_wcs_hot_low --samples 0 --out build/crossings/fast_wcs_hot_low_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 18.07 |
| sp | s21_high_spread_db | 3.001 |
| sp | s21_high_wlan_db | 3.394 |
| sp | s11_high_max_db | -8.915 |
| sp | k_high_min | 6.794 |
| sp | delta_high_max | 0.6191 |
| sp | s21_high_centre_db | 19.88 |
| sp | s11_low_max_db | -9.205 |
| sp | k_low_min | 26.18 |
| sp | delta_low_max | 0.6232 |
| sp | s21_low_centre_db | 7.917 |
| sp | step_db | 11.96 |
| noise | nf_high_max_db | 2.988 |
| noise | nf_low_max_db | 5.826 |
| startup | settle_error_pct | 1.222e-10 |
| startup | power_mw | 19.2 |
| startup | supply_final_ma | 17.77 |
| op | m1_margin_mv | 172.6 |
| op | m2_margin_mv | 26.45 |
| op | m3_margin_mv | 142.1 |
| op | cascode_margin_mv | 88.38 |
| op | m6_margin_mv | 148.3 |
| op | m2_vds_mv | 291 |
| op | m2_vdsat_mv | 264.6 |
| op | supply_ma | 17.77 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 18.07 | dB | fast_wcs_hot_low | 18.07 | 18.07 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.9877 | dB | fast_wcs_hot_low | 2.9877 | 2.9877 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.9877 | dB | fast_wcs_hot_low | 2.9877 | 2.9877 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.9147 | dB | fast_wcs_hot_low | -8.9147 | -8.9147 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.205 | dB | fast_wcs_hot_low | -9.205 | -9.205 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 6.7942 |  | fast_wcs_hot_low | 6.7942 | 6.7942 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.61909 |  | fast_wcs_hot_low | 0.61909 | 0.61909 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 26.176 |  | fast_wcs_hot_low | 26.176 | 26.176 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62319 |  | fast_wcs_hot_low | 0.62319 | 0.62319 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 11.961 | dB | fast_wcs_hot_low | 11.961 | 11.961 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 1.222e-10 | % | fast_wcs_hot_low | 1.222e-10 | 1.222e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 19.196 | mW | fast_wcs_hot_low | 19.196 | 19.196 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 3.0012 | dB | fast_wcs_hot_low | 3.0012 | 3.0012 | missed |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 3.3937 | dB | fast_wcs_hot_low | 3.3937 | 3.3937 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 11.961 | dB | fast_wcs_hot_low temp=85 vdd=1.08 | 11.961 | 11.976 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 2.5166 |  | fast_wcs_hot_low bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 2.5166 | 14.313 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -8.3766 | dB | fast_wcs_hot_low bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -9.1668 | -8.3766 | met |

## fast_wcs_hot_high

`signoff sim benches/crossings.toml sp noise startup --corner fast_wcs_hot_high --samples 0 --out build/crossings/fast_wcs_hot_high -j 4` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_wcs_hot_high --samples 0 --out build/crossings/fast_wcs_hot_high_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 20.15 |
| sp | s21_high_spread_db | 3.121 |
| sp | s21_high_wlan_db | 3.616 |
| sp | s11_high_max_db | -9.579 |
| sp | k_high_min | 5.606 |
| sp | delta_high_max | 0.6192 |
| sp | s21_high_centre_db | 21.99 |
| sp | s11_low_max_db | -9.935 |
| sp | k_low_min | 21.53 |
| sp | delta_low_max | 0.6242 |
| sp | s21_low_centre_db | 10.02 |
| sp | step_db | 11.98 |
| noise | nf_high_max_db | 2.716 |
| noise | nf_low_max_db | 5.082 |
| startup | settle_error_pct | 2.071e-09 |
| startup | power_mw | 26.43 |
| startup | supply_final_ma | 20.02 |
| op | m1_margin_mv | 369 |
| op | m2_margin_mv | 4.702 |
| op | m3_margin_mv | 343 |
| op | cascode_margin_mv | 78.34 |
| op | m6_margin_mv | 278.7 |
| op | m2_vds_mv | 282.2 |
| op | m2_vdsat_mv | 277.5 |
| op | supply_ma | 20.02 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 20.153 | dB | fast_wcs_hot_high | 20.153 | 20.153 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.7157 | dB | fast_wcs_hot_high | 2.7157 | 2.7157 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.7157 | dB | fast_wcs_hot_high | 2.7157 | 2.7157 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.5788 | dB | fast_wcs_hot_high | -9.5788 | -9.5788 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.9346 | dB | fast_wcs_hot_high | -9.9346 | -9.9346 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 5.606 |  | fast_wcs_hot_high | 5.606 | 5.606 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.61923 |  | fast_wcs_hot_high | 0.61923 | 0.61923 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 21.526 |  | fast_wcs_hot_high | 21.526 | 21.526 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62424 |  | fast_wcs_hot_high | 0.62424 | 0.62424 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 11.976 | dB | fast_wcs_hot_high | 11.976 | 11.976 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 2.0713e-09 | % | fast_wcs_hot_high | 2.0713e-09 | 2.0713e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 26.429 | mW | fast_wcs_hot_high | 26.429 | 26.429 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 3.1206 | dB | fast_wcs_hot_high | 3.1206 | 3.1206 | missed |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 3.6156 | dB | fast_wcs_hot_high | 3.6156 | 3.6156 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 11.961 | dB | fast_wcs_hot_high temp=85 vdd=1.08 | 11.961 | 11.976 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 1.9769 |  | fast_wcs_hot_high bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 1.9769 | 11.01 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -9.035 | dB | fast_wcs_hot_high bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -9.9225 | -9.035 | met |

## tt_ground_double

`signoff sim benches/crossings.toml sp noise startup --corner tt_ground_double --samples 0 --out build/crossings/tt_ground_double -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner tt_ground_double --samples 0 --out build/crossings/tt_ground_double_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 20.34 |
| sp | s21_high_spread_db | 2.463 |
| sp | s21_high_wlan_db | 2.489 |
| sp | s11_high_max_db | -7.568 |
| sp | k_high_min | 1.316 |
| sp | delta_high_max | 0.6435 |
| sp | s21_high_centre_db | 21.94 |
| sp | s11_low_max_db | -7.446 |
| sp | k_low_min | 5.93 |
| sp | delta_low_max | 0.6496 |
| sp | s21_low_centre_db | 9.055 |
| sp | step_db | 12.89 |
| noise | nf_high_max_db | 2.439 |
| noise | nf_low_max_db | 4.876 |
| startup | settle_error_pct | 4.672e-10 |
| startup | power_mw | 21.83 |
| startup | supply_final_ma | 18.19 |
| op | m1_margin_mv | 239.1 |
| op | m2_margin_mv | 152.9 |
| op | m3_margin_mv | 203.9 |
| op | cascode_margin_mv | 204 |
| op | m6_margin_mv | 306.5 |
| op | m2_vds_mv | 394.4 |
| op | m2_vdsat_mv | 241.5 |
| op | supply_ma | 18.19 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 20.337 | dB | tt_ground_double | 20.337 | 20.337 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.439 | dB | tt_ground_double | 2.439 | 2.439 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.439 | dB | tt_ground_double | 2.439 | 2.439 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.5676 | dB | tt_ground_double | -7.5676 | -7.5676 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.4464 | dB | tt_ground_double | -7.4464 | -7.4464 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 1.3163 |  | tt_ground_double | 1.3163 | 1.3163 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.64347 |  | tt_ground_double | 0.64347 | 0.64347 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 5.9304 |  | tt_ground_double | 5.9304 | 5.9304 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.64962 |  | tt_ground_double | 0.64962 | 0.64962 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.888 | dB | tt_ground_double | 12.888 | 12.888 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 4.6724e-10 | % | tt_ground_double | 4.6724e-10 | 4.6724e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 21.828 | mW | tt_ground_double | 21.828 | 21.828 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.4626 | dB | tt_ground_double | 2.4626 | 2.4626 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.4886 | dB | tt_ground_double | 2.4886 | 2.4886 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.662 | dB | tt_ground_double temp=85 vdd=1.08 | 12.631 | 12.662 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 1.7993 |  | tt_ground_double bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 1.7993 | 10.476 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -7.5052 | dB | tt_ground_double bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -8.4834 | -7.5052 | met |
