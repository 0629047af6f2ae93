# Crossings

Written by `make crossings` (`umbar/crossings.py`) on commit b73dc2a.
Each crossing runs the `sp`, `noise` and `startup` benches once on the netlists that `signoff/umbar.toml` lists,
which are the extraction of every drawn leaf, with the ground model of the benches.
The `op` bench runs on the schematic, because the extraction renumbers the devices that it probes.
It gives each RF device's drain-source voltage over the model's saturation voltage (margin, mV), in both ranges.
signoff sim exits with 1 where a row is missed, including a row that the specification sets at typical only (power).

| Crossing | Conditions | Every bench gave figures | signoff sim exit |
|---|---|---|---|
| tt | tt, 1.2 V, 27 C (a corner of the lock) | yes | 0 |
| slow_hot | ss, wcs passives, 85 C, 1.08 V (a corner of the lock) | yes | 0 |
| slow_cold | ss, wcs passives, -40 C, 1.08 V (slow and cold, a corner of the lock) | yes | 0 |
| fast_cold | ff, bcs passives, -40 C, 1.32 V (a corner of the lock) | yes | 0 |
| fast_hot_low | ff, bcs passives, 85 C, 1.08 V (fast and hot at low supply) | yes | 0 |
| fast_hot_high | ff, bcs passives, 85 C, 1.32 V (fast and hot at high supply) | yes | 1 |
| slow_bcs_cold | ss, bcs passives, -40 C, 1.08 V (passives against transistors) | yes | 0 |
| slow_bcs_hot | ss, bcs passives, 85 C, 1.08 V (passives against transistors) | yes | 0 |
| fast_wcs_hot_low | ff, wcs passives, 85 C, 1.08 V (passives against transistors) | yes | 1 |
| fast_wcs_hot_high | ff, wcs passives, 85 C, 1.32 V (passives against transistors) | yes | 1 |
| tt_ground_double | tt, 1.2 V, 27 C, with 0.2 nH on every ground pin | yes | 0 |

## tt

`signoff sim benches/crossings.toml sp noise startup --corner tt --samples 0 --out build/crossings/tt -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner tt --samples 0 --out build/crossings/tt_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 21.45 |
| sp | s21_high_spread_db | 2.768 |
| sp | s21_high_wlan_db | 2.838 |
| sp | s11_high_max_db | -7.577 |
| sp | k_high_min | 4.456 |
| sp | delta_high_max | 0.6454 |
| sp | s21_high_centre_db | 23.27 |
| sp | s11_low_max_db | -8.294 |
| sp | k_low_min | 15.84 |
| sp | delta_low_max | 0.6515 |
| sp | s21_low_centre_db | 10.85 |
| sp | step_db | 12.42 |
| noise | nf_high_max_db | 2.332 |
| noise | nf_low_max_db | 4.262 |
| startup | settle_error_pct | 1.109e-09 |
| startup | power_mw | 21.83 |
| startup | supply_final_ma | 18.19 |
| startup | input_ma | 5.934 |
| startup | gain_ma | 4.903 |
| startup | driver_ma | 5.014 |
| startup | bias_ma | 2.34 |
| op | m1_margin_mv_high | 239.1 |
| op | m2_margin_mv_high | 152.9 |
| op | m3_margin_mv_high | 203.9 |
| op | cascode_margin_mv_high | 204 |
| op | m6_margin_mv_high | 306.5 |
| op | m2_vds_mv_high | 394.4 |
| op | m2_vdsat_mv_high | 241.5 |
| op | supply_ma_high | 18.19 |
| op | m1_margin_mv_low | 239.1 |
| op | m2_margin_mv_low | 152.9 |
| op | m3_margin_mv_low | 208.7 |
| op | cascode_margin_mv_low | 430.7 |
| op | dump_margin_mv_low | 382.9 |
| op | m6_margin_mv_low | 306.5 |
| op | m2_vds_mv_low | 394.4 |
| op | m2_vdsat_mv_low | 241.5 |
| op | supply_ma_low | 18.2 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 21.45 | dB | tt | 21.45 | 21.45 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.3319 | dB | tt | 2.3319 | 2.3319 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.3319 | dB | tt | 2.3319 | 2.3319 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.5767 | dB | tt | -7.5767 | -7.5767 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.2939 | dB | tt | -8.2939 | -8.2939 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 4.4559 |  | tt | 4.4559 | 4.4559 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.64539 |  | tt | 0.64539 | 0.64539 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 15.837 |  | tt | 15.837 | 15.837 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.65146 |  | tt | 0.65146 | 0.65146 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.424 | dB | tt | 12.424 | 12.424 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 1.1086e-09 | % | tt | 1.1086e-09 | 1.1086e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 21.828 | mW | tt | 21.828 | 21.828 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.7684 | dB | tt | 2.7684 | 2.7684 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.838 | dB | tt | 2.838 | 2.838 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.216 | dB | tt temp=85 vdd=1.32 | 12.164 | 12.216 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 1.5964 |  | tt bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 1.5964 | 8.0552 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -7.0583 | dB | tt bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -8.3864 | -7.0583 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, with 0.2 nH on every ground bond | at least 1 | 1.4656 |  | tt bond_coupling=0 ground_inductance=0.2n | 1.4656 | 1.4805 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at most 3 | 2.8691 | dB | tt temp=85 vdd=1.32 | 2.6953 | 2.8691 | met |

## slow_hot

`signoff sim benches/crossings.toml sp noise startup --corner slow_hot --samples 0 --out build/crossings/slow_hot -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_hot --samples 0 --out build/crossings/slow_hot_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 17.42 |
| sp | s21_high_spread_db | 2.789 |
| sp | s21_high_wlan_db | 2.947 |
| sp | s11_high_max_db | -7.59 |
| sp | k_high_min | 6.649 |
| sp | delta_high_max | 0.6216 |
| sp | s21_high_centre_db | 19.21 |
| sp | s11_low_max_db | -7.98 |
| sp | k_low_min | 23.41 |
| sp | delta_low_max | 0.6249 |
| sp | s21_low_centre_db | 6.838 |
| sp | step_db | 12.37 |
| noise | nf_high_max_db | 3.199 |
| noise | nf_low_max_db | 6.426 |
| startup | settle_error_pct | 1.177e-09 |
| startup | power_mw | 18.05 |
| startup | supply_final_ma | 16.72 |
| startup | input_ma | 5.581 |
| startup | gain_ma | 4.528 |
| startup | driver_ma | 4.425 |
| startup | bias_ma | 2.183 |
| op | m1_margin_mv_high | 97.64 |
| op | m2_margin_mv_high | 154.3 |
| op | m3_margin_mv_high | 65.23 |
| op | cascode_margin_mv_high | 213.8 |
| op | m6_margin_mv_high | 204.7 |
| op | m2_vds_mv_high | 398.4 |
| op | m2_vdsat_mv_high | 244.1 |
| op | supply_ma_high | 16.72 |
| op | m1_margin_mv_low | 97.63 |
| op | m2_margin_mv_low | 154.3 |
| op | m3_margin_mv_low | 70.47 |
| op | cascode_margin_mv_low | 440.1 |
| op | dump_margin_mv_low | 391.3 |
| op | m6_margin_mv_low | 204.7 |
| op | m2_vds_mv_low | 398.4 |
| op | m2_vdsat_mv_low | 244.1 |
| op | supply_ma_low | 16.73 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 17.417 | dB | slow_hot | 17.417 | 17.417 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 3.1987 | dB | slow_hot | 3.1987 | 3.1987 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 3.1987 | dB | slow_hot | 3.1987 | 3.1987 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.5903 | dB | slow_hot | -7.5903 | -7.5903 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.9798 | dB | slow_hot | -7.9798 | -7.9798 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 6.6494 |  | slow_hot | 6.6494 | 6.6494 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62158 |  | slow_hot | 0.62158 | 0.62158 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 23.41 |  | slow_hot | 23.41 | 23.41 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62487 |  | slow_hot | 0.62487 | 0.62487 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.367 | dB | slow_hot | 12.367 | 12.367 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 1.1773e-09 | % | slow_hot | 1.1773e-09 | 1.1773e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 18.055 | mW | slow_hot | 18.055 | 18.055 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.7891 | dB | slow_hot | 2.7891 | 2.7891 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.9467 | dB | slow_hot | 2.9467 | 2.9467 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.415 | dB | slow_hot temp=85 vdd=1.32 | 12.367 | 12.415 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 2.3525 |  | slow_hot bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 2.3525 | 12.115 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -7.0181 | dB | slow_hot bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -8.1763 | -7.0181 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, with 0.2 nH on every ground bond | at least 1 | 2.3028 |  | slow_hot bond_coupling=0 ground_inductance=0.2n | 2.3028 | 2.3301 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at most 3 | 2.9109 | dB | slow_hot temp=85 vdd=1.32 | 2.7891 | 2.9109 | met |

## slow_cold

`signoff sim benches/crossings.toml sp noise startup --corner slow_cold --samples 0 --out build/crossings/slow_cold -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_cold --samples 0 --out build/crossings/slow_cold_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 17.11 |
| sp | s21_high_spread_db | 2.815 |
| sp | s21_high_wlan_db | 2.935 |
| sp | s11_high_max_db | -7.397 |
| sp | k_high_min | 5.899 |
| sp | delta_high_max | 0.6277 |
| sp | s21_high_centre_db | 18.94 |
| sp | s11_low_max_db | -7.729 |
| sp | k_low_min | 21.77 |
| sp | delta_low_max | 0.6308 |
| sp | s21_low_centre_db | 6.344 |
| sp | step_db | 12.6 |
| noise | nf_high_max_db | 2.424 |
| noise | nf_low_max_db | 5.276 |
| startup | settle_error_pct | 2.519e-09 |
| startup | power_mw | 12.56 |
| startup | supply_final_ma | 11.63 |
| startup | input_ma | 3.751 |
| startup | gain_ma | 3.116 |
| startup | driver_ma | 3.264 |
| startup | bias_ma | 1.498 |
| op | m1_margin_mv_high | 159.8 |
| op | m2_margin_mv_high | 319.5 |
| op | m3_margin_mv_high | 126.4 |
| op | cascode_margin_mv_high | 354.6 |
| op | m6_margin_mv_high | 426.4 |
| op | m2_vds_mv_high | 507.9 |
| op | m2_vdsat_mv_high | 188.4 |
| op | supply_ma_high | 11.63 |
| op | m1_margin_mv_low | 159.8 |
| op | m2_margin_mv_low | 319.5 |
| op | m3_margin_mv_low | 128 |
| op | cascode_margin_mv_low | 510.6 |
| op | dump_margin_mv_low | 477 |
| op | m6_margin_mv_low | 426.4 |
| op | m2_vds_mv_low | 507.9 |
| op | m2_vdsat_mv_low | 188.4 |
| op | supply_ma_low | 11.63 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 17.107 | dB | slow_cold | 17.107 | 17.107 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.4243 | dB | slow_cold | 2.4243 | 2.4243 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.4243 | dB | slow_cold | 2.4243 | 2.4243 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.3974 | dB | slow_cold | -7.3974 | -7.3974 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.7293 | dB | slow_cold | -7.7293 | -7.7293 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 5.8986 |  | slow_cold | 5.8986 | 5.8986 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62772 |  | slow_cold | 0.62772 | 0.62772 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 21.767 |  | slow_cold | 21.767 | 21.767 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.63077 |  | slow_cold | 0.63077 | 0.63077 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.597 | dB | slow_cold | 12.597 | 12.597 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 2.5187e-09 | % | slow_cold | 2.5187e-09 | 2.5187e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 12.559 | mW | slow_cold | 12.559 | 12.559 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.8148 | dB | slow_cold | 2.8148 | 2.8148 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.9347 | dB | slow_cold | 2.9347 | 2.9347 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.415 | dB | slow_cold temp=85 vdd=1.32 | 12.367 | 12.415 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 1.9944 |  | slow_cold bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 1.9944 | 10.804 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -6.8676 | dB | slow_cold bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -7.8862 | -6.8676 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, with 0.2 nH on every ground bond | at least 1 | 2.3462 |  | slow_cold bond_coupling=0 ground_inductance=0.2n | 2.3462 | 2.378 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at most 3 | 2.9109 | dB | slow_cold temp=85 vdd=1.32 | 2.7891 | 2.9109 | met |

## fast_cold

`signoff sim benches/crossings.toml sp noise startup --corner fast_cold --samples 0 --out build/crossings/fast_cold -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner fast_cold --samples 0 --out build/crossings/fast_cold_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 24.1 |
| sp | s21_high_spread_db | 2.754 |
| sp | s21_high_wlan_db | 2.762 |
| sp | s11_high_max_db | -7.343 |
| sp | k_high_min | 3.413 |
| sp | delta_high_max | 0.6734 |
| sp | s21_high_centre_db | 25.99 |
| sp | s11_low_max_db | -8.492 |
| sp | k_low_min | 12.87 |
| sp | delta_low_max | 0.6821 |
| sp | s21_low_centre_db | 13.54 |
| sp | step_db | 12.45 |
| noise | nf_high_max_db | 1.73 |
| noise | nf_low_max_db | 2.922 |
| startup | settle_error_pct | 3.228e-08 |
| startup | power_mw | 25.38 |
| startup | supply_final_ma | 19.23 |
| startup | input_ma | 6.16 |
| startup | gain_ma | 5.144 |
| startup | driver_ma | 5.499 |
| startup | bias_ma | 2.424 |
| op | m1_margin_mv_high | 382.6 |
| op | m2_margin_mv_high | 164.3 |
| op | m3_margin_mv_high | 344.5 |
| op | cascode_margin_mv_high | 207.5 |
| op | m6_margin_mv_high | 435.7 |
| op | m2_vds_mv_high | 400.3 |
| op | m2_vdsat_mv_high | 236 |
| op | supply_ma_high | 19.22 |
| op | m1_margin_mv_low | 382.6 |
| op | m2_margin_mv_low | 164.3 |
| op | m3_margin_mv_low | 347.8 |
| op | cascode_margin_mv_low | 427.2 |
| op | dump_margin_mv_low | 382 |
| op | m6_margin_mv_low | 435.7 |
| op | m2_vds_mv_low | 400.3 |
| op | m2_vdsat_mv_low | 236 |
| op | supply_ma_low | 19.23 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 24.104 | dB | fast_cold | 24.104 | 24.104 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 1.7305 | dB | fast_cold | 1.7305 | 1.7305 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 1.7305 | dB | fast_cold | 1.7305 | 1.7305 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.3433 | dB | fast_cold | -7.3433 | -7.3433 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.4919 | dB | fast_cold | -8.4919 | -8.4919 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 3.413 |  | fast_cold | 3.413 | 3.413 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.67343 |  | fast_cold | 0.67343 | 0.67343 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 12.866 |  | fast_cold | 12.866 | 12.866 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68213 |  | fast_cold | 0.68213 | 0.68213 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.454 | dB | fast_cold | 12.454 | 12.454 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 3.228e-08 | % | fast_cold | 3.228e-08 | 3.228e-08 | met |
| Supply power, high-gain range, at typical | at most 28 | 25.38 | mW | fast_cold | 25.38 | 25.38 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.7537 | dB | fast_cold | 2.7537 | 2.7537 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.7624 | dB | fast_cold | 2.7624 | 2.7624 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 11.707 | dB | fast_cold temp=85 vdd=1.08 | 11.707 | 11.744 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 1.2231 |  | fast_cold bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 1.2231 | 6.2585 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -6.9211 | dB | fast_cold bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -8.3575 | -6.9211 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, with 0.2 nH on every ground bond | at least 1 | 1.0957 |  | fast_cold bond_coupling=0 ground_inductance=0.2n | 1.0957 | 1.1027 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at most 3 | 2.9682 | dB | fast_cold temp=85 vdd=1.32 | 2.7132 | 2.9682 | met |

## fast_hot_low

`signoff sim benches/crossings.toml sp noise startup --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 19.75 |
| sp | s21_high_spread_db | 2.713 |
| sp | s21_high_wlan_db | 2.791 |
| sp | s11_high_max_db | -8.757 |
| sp | k_high_min | 5.721 |
| sp | delta_high_max | 0.681 |
| sp | s21_high_centre_db | 21.52 |
| sp | s11_low_max_db | -9.732 |
| sp | k_low_min | 21.61 |
| sp | delta_low_max | 0.6866 |
| sp | s21_low_centre_db | 9.815 |
| sp | step_db | 11.71 |
| noise | nf_high_max_db | 2.739 |
| noise | nf_low_max_db | 5.057 |
| startup | settle_error_pct | 5.738e-10 |
| startup | power_mw | 26.06 |
| startup | supply_final_ma | 24.13 |
| startup | input_ma | 8.082 |
| startup | gain_ma | 6.641 |
| startup | driver_ma | 6.204 |
| startup | bias_ma | 3.206 |
| op | m1_margin_mv_high | 99.62 |
| op | m2_margin_mv_high | -13.14 |
| op | m3_margin_mv_high | 62.48 |
| op | cascode_margin_mv_high | 50 |
| op | m6_margin_mv_high | 55.26 |
| op | m2_vds_mv_high | 280.2 |
| op | m2_vdsat_mv_high | 293.4 |
| op | supply_ma_high | 24.13 |
| op | m1_margin_mv_low | 99.6 |
| op | m2_margin_mv_low | -13.14 |
| op | m3_margin_mv_low | 73.03 |
| op | cascode_margin_mv_low | 331.5 |
| op | dump_margin_mv_low | 273.5 |
| op | m6_margin_mv_low | 55.25 |
| op | m2_vds_mv_low | 280.2 |
| op | m2_vdsat_mv_low | 293.4 |
| op | supply_ma_low | 24.18 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 19.753 | dB | fast_hot_low | 19.753 | 19.753 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.7393 | dB | fast_hot_low | 2.7393 | 2.7393 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.7393 | dB | fast_hot_low | 2.7393 | 2.7393 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.7565 | dB | fast_hot_low | -8.7565 | -8.7565 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.7324 | dB | fast_hot_low | -9.7324 | -9.7324 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 5.7215 |  | fast_hot_low | 5.7215 | 5.7215 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68097 |  | fast_hot_low | 0.68097 | 0.68097 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 21.612 |  | fast_hot_low | 21.612 | 21.612 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68661 |  | fast_hot_low | 0.68661 | 0.68661 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 11.707 | dB | fast_hot_low | 11.707 | 11.707 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 5.7379e-10 | % | fast_hot_low | 5.7379e-10 | 5.7379e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 26.064 | mW | fast_hot_low | 26.064 | 26.064 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.7132 | dB | fast_hot_low | 2.7132 | 2.7132 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.7913 | dB | fast_hot_low | 2.7913 | 2.7913 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 11.707 | dB | fast_hot_low temp=85 vdd=1.08 | 11.707 | 11.744 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 2.3831 |  | fast_hot_low bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 2.3831 | 11.078 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -8.1311 | dB | fast_hot_low bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -9.7701 | -8.1311 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, with 0.2 nH on every ground bond | at least 1 | 1.8779 |  | fast_hot_low bond_coupling=0 ground_inductance=0.2n | 1.8779 | 1.8782 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at most 3 | 2.9682 | dB | fast_hot_low temp=85 vdd=1.32 | 2.7132 | 2.9682 | met |

## fast_hot_high

`signoff sim benches/crossings.toml sp noise startup --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high -j 4` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 22.3 |
| sp | s21_high_spread_db | 2.968 |
| sp | s21_high_wlan_db | 3.127 |
| sp | s11_high_max_db | -9.631 |
| sp | k_high_min | 4.451 |
| sp | delta_high_max | 0.6756 |
| sp | s21_high_centre_db | 24.15 |
| sp | s11_low_max_db | -10.81 |
| sp | k_low_min | 15.73 |
| sp | delta_low_max | 0.6835 |
| sp | s21_low_centre_db | 12.41 |
| sp | step_db | 11.74 |
| noise | nf_high_max_db | 2.45 |
| noise | nf_low_max_db | 4.285 |
| startup | settle_error_pct | 1.811e-09 |
| startup | power_mw | 35.83 |
| startup | supply_final_ma | 27.14 |
| startup | input_ma | 9.045 |
| startup | gain_ma | 7.385 |
| startup | driver_ma | 7.225 |
| startup | bias_ma | 3.486 |
| op | m1_margin_mv_high | 293.8 |
| op | m2_margin_mv_high | -36.49 |
| op | m3_margin_mv_high | 260.7 |
| op | cascode_margin_mv_high | 35.45 |
| op | m6_margin_mv_high | 166.1 |
| op | m2_vds_mv_high | 271.9 |
| op | m2_vdsat_mv_high | 308.4 |
| op | supply_ma_high | 27.14 |
| op | m1_margin_mv_low | 293.7 |
| op | m2_margin_mv_low | -36.49 |
| op | m3_margin_mv_low | 274 |
| op | cascode_margin_mv_low | 348.1 |
| op | dump_margin_mv_low | 283.8 |
| op | m6_margin_mv_low | 166.1 |
| op | m2_vds_mv_low | 271.9 |
| op | m2_vdsat_mv_low | 308.4 |
| op | supply_ma_low | 27.18 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 22.297 | dB | fast_hot_high | 22.297 | 22.297 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.4498 | dB | fast_hot_high | 2.4498 | 2.4498 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.4498 | dB | fast_hot_high | 2.4498 | 2.4498 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.6312 | dB | fast_hot_high | -9.6312 | -9.6312 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.815 | dB | fast_hot_high | -10.815 | -10.815 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 4.451 |  | fast_hot_high | 4.451 | 4.451 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.67555 |  | fast_hot_high | 0.67555 | 0.67555 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 15.729 |  | fast_hot_high | 15.729 | 15.729 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68352 |  | fast_hot_high | 0.68352 | 0.68352 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 11.744 | dB | fast_hot_high | 11.744 | 11.744 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 1.8107e-09 | % | fast_hot_high | 1.8107e-09 | 1.8107e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 35.826 | mW | fast_hot_high | 35.826 | 35.826 | missed |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.9682 | dB | fast_hot_high | 2.9682 | 2.9682 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 3.1273 | dB | fast_hot_high | 3.1273 | 3.1273 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 11.707 | dB | fast_hot_high temp=85 vdd=1.08 | 11.707 | 11.744 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 1.6861 |  | fast_hot_high bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 1.6861 | 7.9187 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -9.1688 | dB | fast_hot_high bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -10.835 | -9.1688 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, with 0.2 nH on every ground bond | at least 1 | 1.5089 |  | fast_hot_high bond_coupling=0.3 ground_inductance=0.2n | 1.5089 | 1.51 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at most 3 | 2.9682 | dB | fast_hot_high temp=85 vdd=1.32 | 2.7132 | 2.9682 | met |

## slow_bcs_cold

`signoff sim benches/crossings.toml sp noise startup --corner slow_bcs_cold --samples 0 --out build/crossings/slow_bcs_cold -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_bcs_cold --samples 0 --out build/crossings/slow_bcs_cold_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 21.01 |
| sp | s21_high_spread_db | 2.358 |
| sp | s21_high_wlan_db | 2.316 |
| sp | s11_high_max_db | -6.977 |
| sp | k_high_min | 4.618 |
| sp | delta_high_max | 0.6749 |
| sp | s21_high_centre_db | 22.74 |
| sp | s11_low_max_db | -7.784 |
| sp | k_low_min | 18.51 |
| sp | delta_low_max | 0.6811 |
| sp | s21_low_centre_db | 10.18 |
| sp | step_db | 12.56 |
| noise | nf_high_max_db | 2.01 |
| noise | nf_low_max_db | 3.794 |
| startup | settle_error_pct | 1.839e-09 |
| startup | power_mw | 17.21 |
| startup | supply_final_ma | 15.93 |
| startup | input_ma | 5.145 |
| startup | gain_ma | 4.31 |
| startup | driver_ma | 4.397 |
| startup | bias_ma | 2.08 |
| op | m1_margin_mv_high | 106 |
| op | m2_margin_mv_high | 292.7 |
| op | m3_margin_mv_high | 67.79 |
| op | cascode_margin_mv_high | 329.3 |
| op | m6_margin_mv_high | 347 |
| op | m2_vds_mv_high | 502 |
| op | m2_vdsat_mv_high | 209.3 |
| op | supply_ma_high | 15.93 |
| op | m1_margin_mv_low | 106 |
| op | m2_margin_mv_low | 292.7 |
| op | m3_margin_mv_low | 69.11 |
| op | cascode_margin_mv_low | 514 |
| op | dump_margin_mv_low | 475.9 |
| op | m6_margin_mv_low | 347 |
| op | m2_vds_mv_low | 502 |
| op | m2_vdsat_mv_low | 209.3 |
| op | supply_ma_low | 15.93 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 21.005 | dB | slow_bcs_cold | 21.005 | 21.005 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.0099 | dB | slow_bcs_cold | 2.0099 | 2.0099 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.0099 | dB | slow_bcs_cold | 2.0099 | 2.0099 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -6.977 | dB | slow_bcs_cold | -6.977 | -6.977 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.7838 | dB | slow_bcs_cold | -7.7838 | -7.7838 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 4.6178 |  | slow_bcs_cold | 4.6178 | 4.6178 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.67495 |  | slow_bcs_cold | 0.67495 | 0.67495 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 18.51 |  | slow_bcs_cold | 18.51 | 18.51 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68112 |  | slow_bcs_cold | 0.68112 | 0.68112 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.562 | dB | slow_bcs_cold | 12.562 | 12.562 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 1.8386e-09 | % | slow_bcs_cold | 1.8386e-09 | 1.8386e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 17.207 | mW | slow_bcs_cold | 17.207 | 17.207 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.3584 | dB | slow_bcs_cold | 2.3584 | 2.3584 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.3161 | dB | slow_bcs_cold | 2.3161 | 2.3161 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.278 | dB | slow_bcs_cold temp=85 vdd=1.32 | 12.143 | 12.278 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 1.78 |  | slow_bcs_cold bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 1.78 | 9.0605 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -6.457 | dB | slow_bcs_cold bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -7.7798 | -6.457 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, with 0.2 nH on every ground bond | at least 1 | 1.4702 |  | slow_bcs_cold bond_coupling=0 ground_inductance=0.2n | 1.4702 | 1.4789 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at most 3 | 2.5993 | dB | slow_bcs_cold temp=85 vdd=1.32 | 2.2569 | 2.5993 | met |

## slow_bcs_hot

`signoff sim benches/crossings.toml sp noise startup --corner slow_bcs_hot --samples 0 --out build/crossings/slow_bcs_hot -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_bcs_hot --samples 0 --out build/crossings/slow_bcs_hot_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 19.17 |
| sp | s21_high_spread_db | 2.257 |
| sp | s21_high_wlan_db | 2.233 |
| sp | s11_high_max_db | -7.282 |
| sp | k_high_min | 5.676 |
| sp | delta_high_max | 0.6773 |
| sp | s21_high_centre_db | 20.81 |
| sp | s11_low_max_db | -8.033 |
| sp | k_low_min | 23.44 |
| sp | delta_low_max | 0.6819 |
| sp | s21_low_centre_db | 8.671 |
| sp | step_db | 12.14 |
| noise | nf_high_max_db | 3.005 |
| noise | nf_low_max_db | 5.638 |
| startup | settle_error_pct | 4.458e-10 |
| startup | power_mw | 24.28 |
| startup | supply_final_ma | 22.48 |
| startup | input_ma | 7.557 |
| startup | gain_ma | 6.104 |
| startup | driver_ma | 5.835 |
| startup | bias_ma | 2.985 |
| op | m1_margin_mv_high | 28.85 |
| op | m2_margin_mv_high | 121.7 |
| op | m3_margin_mv_high | -5.935 |
| op | cascode_margin_mv_high | 187.5 |
| op | m6_margin_mv_high | 117.8 |
| op | m2_vds_mv_high | 389.7 |
| op | m2_vdsat_mv_high | 268.1 |
| op | supply_ma_high | 22.48 |
| op | m1_margin_mv_low | 28.84 |
| op | m2_margin_mv_low | 121.7 |
| op | m3_margin_mv_low | -0.7836 |
| op | cascode_margin_mv_low | 448.1 |
| op | dump_margin_mv_low | 394.3 |
| op | m6_margin_mv_low | 117.8 |
| op | m2_vds_mv_low | 389.7 |
| op | m2_vdsat_mv_low | 268.1 |
| op | supply_ma_low | 22.51 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 19.173 | dB | slow_bcs_hot | 19.173 | 19.173 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 3.0055 | dB | slow_bcs_hot | 3.0055 | 3.0055 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 3.0055 | dB | slow_bcs_hot | 3.0055 | 3.0055 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.2817 | dB | slow_bcs_hot | -7.2817 | -7.2817 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.0335 | dB | slow_bcs_hot | -8.0335 | -8.0335 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 5.6759 |  | slow_bcs_hot | 5.6759 | 5.6759 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.6773 |  | slow_bcs_hot | 0.6773 | 0.6773 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 23.441 |  | slow_bcs_hot | 23.441 | 23.441 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68191 |  | slow_bcs_hot | 0.68191 | 0.68191 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.143 | dB | slow_bcs_hot | 12.143 | 12.143 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 4.4584e-10 | % | slow_bcs_hot | 4.4584e-10 | 4.4584e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 24.279 | mW | slow_bcs_hot | 24.279 | 24.279 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.2569 | dB | slow_bcs_hot | 2.2569 | 2.2569 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.2329 | dB | slow_bcs_hot | 2.2329 | 2.2329 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.278 | dB | slow_bcs_hot temp=85 vdd=1.32 | 12.143 | 12.278 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 2.665 |  | slow_bcs_hot bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 2.665 | 12.469 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -6.7076 | dB | slow_bcs_hot bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -8.1088 | -6.7076 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, with 0.2 nH on every ground bond | at least 1 | 1.8523 |  | slow_bcs_hot bond_coupling=0 ground_inductance=0.2n | 1.8523 | 1.8545 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at most 3 | 2.5993 | dB | slow_bcs_hot temp=85 vdd=1.32 | 2.2569 | 2.5993 | met |

## fast_wcs_hot_low

`signoff sim benches/crossings.toml sp noise startup --corner fast_wcs_hot_low --samples 0 --out build/crossings/fast_wcs_hot_low -j 4` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_wcs_hot_low --samples 0 --out build/crossings/fast_wcs_hot_low_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 18.05 |
| sp | s21_high_spread_db | 3 |
| sp | s21_high_wlan_db | 3.319 |
| sp | s11_high_max_db | -8.427 |
| sp | k_high_min | 6.045 |
| sp | delta_high_max | 0.6188 |
| sp | s21_high_centre_db | 19.9 |
| sp | s11_low_max_db | -8.945 |
| sp | k_low_min | 21.04 |
| sp | delta_low_max | 0.6229 |
| sp | s21_low_centre_db | 7.781 |
| sp | step_db | 12.12 |
| noise | nf_high_max_db | 3.019 |
| noise | nf_low_max_db | 5.966 |
| startup | settle_error_pct | 5.678e-11 |
| startup | power_mw | 19.21 |
| startup | supply_final_ma | 17.79 |
| startup | input_ma | 5.944 |
| startup | gain_ma | 4.821 |
| startup | driver_ma | 4.713 |
| startup | bias_ma | 2.309 |
| op | m1_margin_mv_high | 172.6 |
| op | m2_margin_mv_high | 26.45 |
| op | m3_margin_mv_high | 142.1 |
| op | cascode_margin_mv_high | 88.38 |
| op | m6_margin_mv_high | 148.3 |
| op | m2_vds_mv_high | 291 |
| op | m2_vdsat_mv_high | 264.6 |
| op | supply_ma_high | 17.79 |
| op | m1_margin_mv_low | 172.5 |
| op | m2_margin_mv_low | 26.45 |
| op | m3_margin_mv_low | 150.8 |
| op | cascode_margin_mv_low | 328 |
| op | dump_margin_mv_low | 276.4 |
| op | m6_margin_mv_low | 148.3 |
| op | m2_vds_mv_low | 291 |
| op | m2_vdsat_mv_low | 264.6 |
| op | supply_ma_low | 17.81 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 18.055 | dB | fast_wcs_hot_low | 18.055 | 18.055 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 3.0188 | dB | fast_wcs_hot_low | 3.0188 | 3.0188 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 3.0188 | dB | fast_wcs_hot_low | 3.0188 | 3.0188 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.4273 | dB | fast_wcs_hot_low | -8.4273 | -8.4273 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.9445 | dB | fast_wcs_hot_low | -8.9445 | -8.9445 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 6.0445 |  | fast_wcs_hot_low | 6.0445 | 6.0445 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.61877 |  | fast_wcs_hot_low | 0.61877 | 0.61877 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 21.038 |  | fast_wcs_hot_low | 21.038 | 21.038 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62285 |  | fast_wcs_hot_low | 0.62285 | 0.62285 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.117 | dB | fast_wcs_hot_low | 12.117 | 12.117 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 5.6782e-11 | % | fast_wcs_hot_low | 5.6782e-11 | 5.6782e-11 | met |
| Supply power, high-gain range, at typical | at most 28 | 19.21 | mW | fast_wcs_hot_low | 19.21 | 19.21 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 3 | dB | fast_wcs_hot_low | 3 | 3 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 3.3193 | dB | fast_wcs_hot_low | 3.3193 | 3.3193 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.117 | dB | fast_wcs_hot_low temp=85 vdd=1.08 | 12.104 | 12.117 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 2.1636 |  | fast_wcs_hot_low bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 2.1636 | 10.858 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -7.83 | dB | fast_wcs_hot_low bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -9.0846 | -7.83 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, with 0.2 nH on every ground bond | at least 1 | 2.2666 |  | fast_wcs_hot_low bond_coupling=0 ground_inductance=0.2n | 2.2666 | 2.2899 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at most 3 | 3.1193 | dB | fast_wcs_hot_low temp=85 vdd=1.32 | 3 | 3.1193 | missed |

## fast_wcs_hot_high

`signoff sim benches/crossings.toml sp noise startup --corner fast_wcs_hot_high --samples 0 --out build/crossings/fast_wcs_hot_high -j 4` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_wcs_hot_high --samples 0 --out build/crossings/fast_wcs_hot_high_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 20.15 |
| sp | s21_high_spread_db | 3.119 |
| sp | s21_high_wlan_db | 3.534 |
| sp | s11_high_max_db | -9.023 |
| sp | k_high_min | 4.756 |
| sp | delta_high_max | 0.6189 |
| sp | s21_high_centre_db | 22.02 |
| sp | s11_low_max_db | -9.624 |
| sp | k_low_min | 16.65 |
| sp | delta_low_max | 0.6238 |
| sp | s21_low_centre_db | 9.921 |
| sp | step_db | 12.1 |
| noise | nf_high_max_db | 2.747 |
| noise | nf_low_max_db | 5.193 |
| startup | settle_error_pct | 4.076e-08 |
| startup | power_mw | 26.45 |
| startup | supply_final_ma | 20.04 |
| startup | input_ma | 6.728 |
| startup | gain_ma | 5.377 |
| startup | driver_ma | 5.44 |
| startup | bias_ma | 2.491 |
| op | m1_margin_mv_high | 369 |
| op | m2_margin_mv_high | 4.703 |
| op | m3_margin_mv_high | 343 |
| op | cascode_margin_mv_high | 78.33 |
| op | m6_margin_mv_high | 278.7 |
| op | m2_vds_mv_high | 282.2 |
| op | m2_vdsat_mv_high | 277.5 |
| op | supply_ma_high | 20.04 |
| op | m1_margin_mv_low | 369 |
| op | m2_margin_mv_low | 4.704 |
| op | m3_margin_mv_low | 353.6 |
| op | cascode_margin_mv_low | 345.3 |
| op | dump_margin_mv_low | 287.9 |
| op | m6_margin_mv_low | 278.7 |
| op | m2_vds_mv_low | 282.3 |
| op | m2_vdsat_mv_low | 277.5 |
| op | supply_ma_low | 20.06 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 20.147 | dB | fast_wcs_hot_high | 20.147 | 20.147 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.7468 | dB | fast_wcs_hot_high | 2.7468 | 2.7468 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.7468 | dB | fast_wcs_hot_high | 2.7468 | 2.7468 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.0228 | dB | fast_wcs_hot_high | -9.0228 | -9.0228 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.6244 | dB | fast_wcs_hot_high | -9.6244 | -9.6244 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 4.7558 |  | fast_wcs_hot_high | 4.7558 | 4.7558 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.61885 |  | fast_wcs_hot_high | 0.61885 | 0.61885 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 16.647 |  | fast_wcs_hot_high | 16.647 | 16.647 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62382 |  | fast_wcs_hot_high | 0.62382 | 0.62382 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.104 | dB | fast_wcs_hot_high | 12.104 | 12.104 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 4.0759e-08 | % | fast_wcs_hot_high | 4.0759e-08 | 4.0759e-08 | met |
| Supply power, high-gain range, at typical | at most 28 | 26.448 | mW | fast_wcs_hot_high | 26.448 | 26.448 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 3.1193 | dB | fast_wcs_hot_high | 3.1193 | 3.1193 | missed |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 3.5337 | dB | fast_wcs_hot_high | 3.5337 | 3.5337 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.117 | dB | fast_wcs_hot_high temp=85 vdd=1.08 | 12.104 | 12.117 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 1.7057 |  | fast_wcs_hot_high bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 1.7057 | 8.4474 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -8.4599 | dB | fast_wcs_hot_high bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -9.7862 | -8.4599 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, with 0.2 nH on every ground bond | at least 1 | 1.8688 |  | fast_wcs_hot_high bond_coupling=0 ground_inductance=0.2n | 1.8688 | 1.887 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at most 3 | 3.1193 | dB | fast_wcs_hot_high temp=85 vdd=1.32 | 3 | 3.1193 | missed |

## tt_ground_double

`signoff sim benches/crossings.toml sp noise startup --corner tt_ground_double --samples 0 --out build/crossings/tt_ground_double -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner tt_ground_double --samples 0 --out build/crossings/tt_ground_double_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 20.56 |
| sp | s21_high_spread_db | 2.74 |
| sp | s21_high_wlan_db | 2.833 |
| sp | s11_high_max_db | -7.619 |
| sp | k_high_min | 1.466 |
| sp | delta_high_max | 0.643 |
| sp | s21_high_centre_db | 22.28 |
| sp | s11_low_max_db | -7.418 |
| sp | k_low_min | 6.517 |
| sp | delta_low_max | 0.6491 |
| sp | s21_low_centre_db | 9.691 |
| sp | step_db | 12.59 |
| noise | nf_high_max_db | 2.405 |
| noise | nf_low_max_db | 4.584 |
| startup | settle_error_pct | 3.276e-09 |
| startup | power_mw | 21.83 |
| startup | supply_final_ma | 18.19 |
| startup | input_ma | 5.934 |
| startup | gain_ma | 4.903 |
| startup | driver_ma | 5.014 |
| startup | bias_ma | 2.34 |
| op | m1_margin_mv_high | 239.1 |
| op | m2_margin_mv_high | 152.9 |
| op | m3_margin_mv_high | 203.9 |
| op | cascode_margin_mv_high | 204 |
| op | m6_margin_mv_high | 306.5 |
| op | m2_vds_mv_high | 394.4 |
| op | m2_vdsat_mv_high | 241.5 |
| op | supply_ma_high | 18.19 |
| op | m1_margin_mv_low | 239.1 |
| op | m2_margin_mv_low | 152.9 |
| op | m3_margin_mv_low | 208.7 |
| op | cascode_margin_mv_low | 430.7 |
| op | dump_margin_mv_low | 382.9 |
| op | m6_margin_mv_low | 306.5 |
| op | m2_vds_mv_low | 394.4 |
| op | m2_vdsat_mv_low | 241.5 |
| op | supply_ma_low | 18.2 |

Rows of the lock and of the project at this crossing, as signoff judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 20.557 | dB | tt_ground_double | 20.557 | 20.557 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.4046 | dB | tt_ground_double | 2.4046 | 2.4046 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.4046 | dB | tt_ground_double | 2.4046 | 2.4046 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.6187 | dB | tt_ground_double | -7.6187 | -7.6187 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.4178 | dB | tt_ground_double | -7.4178 | -7.4178 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 1.4656 |  | tt_ground_double | 1.4656 | 1.4656 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.64301 |  | tt_ground_double | 0.64301 | 0.64301 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 6.517 |  | tt_ground_double | 6.517 | 6.517 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.64912 |  | tt_ground_double | 0.64912 | 0.64912 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.59 | dB | tt_ground_double | 12.59 | 12.59 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 3.2763e-09 | % | tt_ground_double | 3.2763e-09 | 3.2763e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 21.828 | mW | tt_ground_double | 21.828 | 21.828 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz | at most 3 | 2.7404 | dB | tt_ground_double | 2.7404 | 2.7404 | met |
| High-gain S21, greatest over 5.15 to 5.85 GHz minus least over 6.0 to 7.5 GHz | at most 0 | 2.833 | dB | tt_ground_double | 2.833 | 2.833 | missed (stretch) |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.417 | dB | tt_ground_double temp=85 vdd=1.08 | 12.353 | 12.417 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, every package case | at least 1 | 1.5964 |  | tt_ground_double bond_coupling=0.3 ground_inductance=0.05n supply_inductance=2n | 1.5964 | 8.0552 | met |
| High-gain S11, greatest over 6.0 to 7.5 GHz, every package case | at most -6 | -7.0583 | dB | tt_ground_double bond_coupling=0 ground_inductance=0.15n supply_inductance=2n | -8.3864 | -7.0583 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz, with 0.2 nH on every ground bond | at least 1 | 1.4656 |  | tt_ground_double bond_coupling=0 ground_inductance=0.2n | 1.4656 | 1.4805 | met |
| High-gain S21, greatest minus least over 6.0 to 7.5 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at most 3 | 2.8594 | dB | tt_ground_double temp=85 vdd=1.32 | 2.6639 | 2.8594 | met |
