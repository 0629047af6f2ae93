# Crossings

Written by `make crossings` (`umbar/crossings.py`) on commit b727311.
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

`signoff sim benches/crossings.toml sp noise startup --corner slow_cold --samples 0 --out build/crossings/slow_cold -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_cold --samples 0 --out build/crossings/slow_cold_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 17.53 |
| sp | s11_high_max_db | -7.686 |
| sp | k_high_min | 2.955 |
| sp | delta_high_max | 0.6366 |
| sp | s21_high_centre_db | 20.82 |
| sp | s11_low_max_db | -8.954 |
| sp | k_low_min | 13.39 |
| sp | delta_low_max | 0.6453 |
| sp | s21_low_centre_db | 7.362 |
| sp | step_db | 13.46 |
| noise | nf_high_max_db | 2.216 |
| noise | nf_low_max_db | 4.9 |
| startup | settle_error_pct | 7.303e-10 |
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
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 17.533 | dB | slow_cold | 17.533 | 17.533 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.2163 | dB | slow_cold | 2.2163 | 2.2163 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.2163 | dB | slow_cold | 2.2163 | 2.2163 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.6856 | dB | slow_cold | -7.6856 | -7.6856 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.9543 | dB | slow_cold | -8.9543 | -8.9543 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.9552 |  | slow_cold | 2.9552 | 2.9552 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.63665 |  | slow_cold | 0.63665 | 0.63665 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 13.392 |  | slow_cold | 13.392 | 13.392 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.64527 |  | slow_cold | 0.64527 | 0.64527 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 13.461 | dB | slow_cold | 13.461 | 13.461 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 7.3034e-10 | % | slow_cold | 7.3034e-10 | 7.3034e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 14.159 | mW | slow_cold | 14.159 | 14.159 | met |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 13.164 | dB | slow_cold temp=85 vdd=1.08 | 13.153 | 13.164 | met |

## fast_hot_low

`signoff sim benches/crossings.toml sp noise startup --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low -j 4` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_hot_low --samples 0 --out build/crossings/fast_hot_low_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 19.54 |
| sp | s11_high_max_db | -10.58 |
| sp | k_high_min | 2.852 |
| sp | delta_high_max | 0.6882 |
| sp | s21_high_centre_db | 22.35 |
| sp | s11_low_max_db | -13.69 |
| sp | k_low_min | 13.1 |
| sp | delta_low_max | 0.7026 |
| sp | s21_low_centre_db | 10.24 |
| sp | step_db | 12.11 |
| noise | nf_high_max_db | 2.641 |
| noise | nf_low_max_db | 5.057 |
| startup | settle_error_pct | 2.476e-09 |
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
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 19.538 | dB | fast_hot_low | 19.538 | 19.538 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.6414 | dB | fast_hot_low | 2.6414 | 2.6414 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.6414 | dB | fast_hot_low | 2.6414 | 2.6414 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.579 | dB | fast_hot_low | -10.579 | -10.579 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -13.688 | dB | fast_hot_low | -13.688 | -13.688 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.8519 |  | fast_hot_low | 2.8519 | 2.8519 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68822 |  | fast_hot_low | 0.68822 | 0.68822 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 13.1 |  | fast_hot_low | 13.1 | 13.1 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.70257 |  | fast_hot_low | 0.70257 | 0.70257 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.108 | dB | fast_hot_low | 12.108 | 12.108 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 2.4761e-09 | % | fast_hot_low | 2.4761e-09 | 2.4761e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 29.661 | mW | fast_hot_low | 29.661 | 29.661 | missed |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.108 | dB | fast_hot_low temp=85 vdd=1.08 | 11.989 | 12.108 | met |

## fast_hot_high

`signoff sim benches/crossings.toml sp noise startup --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high -j 4` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_hot_high --samples 0 --out build/crossings/fast_hot_high_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 21.79 |
| sp | s11_high_max_db | -12.53 |
| sp | k_high_min | 2.279 |
| sp | delta_high_max | 0.6805 |
| sp | s21_high_centre_db | 24.5 |
| sp | s11_low_max_db | -16.83 |
| sp | k_low_min | 9.619 |
| sp | delta_low_max | 0.7008 |
| sp | s21_low_centre_db | 12.51 |
| sp | step_db | 11.99 |
| noise | nf_high_max_db | 2.371 |
| noise | nf_low_max_db | 4.323 |
| startup | settle_error_pct | 1.974e-09 |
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
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 21.788 | dB | fast_hot_high | 21.788 | 21.788 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.3712 | dB | fast_hot_high | 2.3712 | 2.3712 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.3712 | dB | fast_hot_high | 2.3712 | 2.3712 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -12.529 | dB | fast_hot_high | -12.529 | -12.529 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -16.834 | dB | fast_hot_high | -16.834 | -16.834 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.2787 |  | fast_hot_high | 2.2787 | 2.2787 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.6805 |  | fast_hot_high | 0.6805 | 0.6805 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 9.6188 |  | fast_hot_high | 9.6188 | 9.6188 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.70081 |  | fast_hot_high | 0.70081 | 0.70081 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 11.989 | dB | fast_hot_high | 11.989 | 11.989 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 1.9743e-09 | % | fast_hot_high | 1.9743e-09 | 1.9743e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 40.802 | mW | fast_hot_high | 40.802 | 40.802 | missed |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.108 | dB | fast_hot_high temp=85 vdd=1.08 | 11.989 | 12.108 | met |

## slow_bcs_cold

`signoff sim benches/crossings.toml sp noise startup --corner slow_bcs_cold --samples 0 --out build/crossings/slow_bcs_cold -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_bcs_cold --samples 0 --out build/crossings/slow_bcs_cold_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 21.1 |
| sp | s11_high_max_db | -7.904 |
| sp | k_high_min | 1.9 |
| sp | delta_high_max | 0.683 |
| sp | s21_high_centre_db | 24.33 |
| sp | s11_low_max_db | -9.893 |
| sp | k_low_min | 10.65 |
| sp | delta_low_max | 0.6986 |
| sp | s21_low_centre_db | 11.07 |
| sp | step_db | 13.26 |
| noise | nf_high_max_db | 1.883 |
| noise | nf_low_max_db | 3.594 |
| startup | settle_error_pct | 5.003e-09 |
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
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 21.101 | dB | slow_bcs_cold | 21.101 | 21.101 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 1.8833 | dB | slow_bcs_cold | 1.8833 | 1.8833 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 1.8833 | dB | slow_bcs_cold | 1.8833 | 1.8833 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.9039 | dB | slow_bcs_cold | -7.9039 | -7.9039 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.8931 | dB | slow_bcs_cold | -9.8931 | -9.8931 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 1.9004 |  | slow_bcs_cold | 1.9004 | 1.9004 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.68297 |  | slow_bcs_cold | 0.68297 | 0.68297 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 10.645 |  | slow_bcs_cold | 10.645 | 10.645 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.69863 |  | slow_bcs_cold | 0.69863 | 0.69863 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 13.26 | dB | slow_bcs_cold | 13.26 | 13.26 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 5.0027e-09 | % | slow_bcs_cold | 5.0027e-09 | 5.0027e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 19.409 | mW | slow_bcs_cold | 19.409 | 19.409 | met |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.812 | dB | slow_bcs_cold temp=85 vdd=1.08 | 12.772 | 12.812 | met |

## slow_bcs_hot

`signoff sim benches/crossings.toml sp noise startup --corner slow_bcs_hot --samples 0 --out build/crossings/slow_bcs_hot -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner slow_bcs_hot --samples 0 --out build/crossings/slow_bcs_hot_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 19.31 |
| sp | s11_high_max_db | -8.386 |
| sp | k_high_min | 2.444 |
| sp | delta_high_max | 0.6877 |
| sp | s21_high_centre_db | 22.34 |
| sp | s11_low_max_db | -10.56 |
| sp | k_low_min | 12.74 |
| sp | delta_low_max | 0.6991 |
| sp | s21_low_centre_db | 9.524 |
| sp | step_db | 12.81 |
| noise | nf_high_max_db | 2.851 |
| noise | nf_low_max_db | 5.467 |
| startup | settle_error_pct | 4.687e-11 |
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
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 19.309 | dB | slow_bcs_hot | 19.309 | 19.309 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.8511 | dB | slow_bcs_hot | 2.8511 | 2.8511 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.8511 | dB | slow_bcs_hot | 2.8511 | 2.8511 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -8.3856 | dB | slow_bcs_hot | -8.3856 | -8.3856 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.557 | dB | slow_bcs_hot | -10.557 | -10.557 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.444 |  | slow_bcs_hot | 2.444 | 2.444 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.6877 |  | slow_bcs_hot | 0.6877 | 0.6877 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 12.736 |  | slow_bcs_hot | 12.736 | 12.736 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.69911 |  | slow_bcs_hot | 0.69911 | 0.69911 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.812 | dB | slow_bcs_hot | 12.812 | 12.812 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 4.6866e-11 | % | slow_bcs_hot | 4.6866e-11 | 4.6866e-11 | met |
| Supply power, high-gain range, at typical | at most 28 | 26.975 | mW | slow_bcs_hot | 26.975 | 26.975 | met |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.812 | dB | slow_bcs_hot temp=85 vdd=1.08 | 12.772 | 12.812 | met |

## fast_wcs_hot_low

`signoff sim benches/crossings.toml sp noise startup --corner fast_wcs_hot_low --samples 0 --out build/crossings/fast_wcs_hot_low -j 4` exited with 0, and `signoff sim benches/crossings.toml op --corner fast_wcs_hot_low --samples 0 --out build/crossings/fast_wcs_hot_low_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 18.38 |
| sp | s11_high_max_db | -9.211 |
| sp | k_high_min | 3.122 |
| sp | delta_high_max | 0.6295 |
| sp | s21_high_centre_db | 21.33 |
| sp | s11_low_max_db | -11.11 |
| sp | k_low_min | 12.74 |
| sp | delta_low_max | 0.6402 |
| sp | s21_low_centre_db | 8.518 |
| sp | step_db | 12.81 |
| noise | nf_high_max_db | 2.831 |
| noise | nf_low_max_db | 5.708 |
| startup | settle_error_pct | 4.151e-09 |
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
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 18.376 | dB | fast_wcs_hot_low | 18.376 | 18.376 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.8312 | dB | fast_wcs_hot_low | 2.8312 | 2.8312 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.8312 | dB | fast_wcs_hot_low | 2.8312 | 2.8312 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -9.2106 | dB | fast_wcs_hot_low | -9.2106 | -9.2106 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -11.112 | dB | fast_wcs_hot_low | -11.112 | -11.112 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 3.1217 |  | fast_wcs_hot_low | 3.1217 | 3.1217 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62952 |  | fast_wcs_hot_low | 0.62952 | 0.62952 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 12.743 |  | fast_wcs_hot_low | 12.743 | 12.743 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.6402 |  | fast_wcs_hot_low | 0.6402 | 0.6402 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.813 | dB | fast_wcs_hot_low | 12.813 | 12.813 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 4.151e-09 | % | fast_wcs_hot_low | 4.151e-09 | 4.151e-09 | met |
| Supply power, high-gain range, at typical | at most 28 | 21.818 | mW | fast_wcs_hot_low | 21.818 | 21.818 | met |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.813 | dB | fast_wcs_hot_low temp=85 vdd=1.08 | 12.725 | 12.813 | met |

## fast_wcs_hot_high

`signoff sim benches/crossings.toml sp noise startup --corner fast_wcs_hot_high --samples 0 --out build/crossings/fast_wcs_hot_high -j 4` exited with 1, and `signoff sim benches/crossings.toml op --corner fast_wcs_hot_high --samples 0 --out build/crossings/fast_wcs_hot_high_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 20.35 |
| sp | s11_high_max_db | -10.31 |
| sp | k_high_min | 2.564 |
| sp | delta_high_max | 0.6273 |
| sp | s21_high_centre_db | 23.21 |
| sp | s11_low_max_db | -12.7 |
| sp | k_low_min | 10.04 |
| sp | delta_low_max | 0.6406 |
| sp | s21_low_centre_db | 10.48 |
| sp | step_db | 12.73 |
| noise | nf_high_max_db | 2.594 |
| noise | nf_low_max_db | 4.989 |
| startup | settle_error_pct | 6.887e-10 |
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
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 20.354 | dB | fast_wcs_hot_high | 20.354 | 20.354 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.5939 | dB | fast_wcs_hot_high | 2.5939 | 2.5939 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.5939 | dB | fast_wcs_hot_high | 2.5939 | 2.5939 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -10.314 | dB | fast_wcs_hot_high | -10.314 | -10.314 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -12.704 | dB | fast_wcs_hot_high | -12.704 | -12.704 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 2.5642 |  | fast_wcs_hot_high | 2.5642 | 2.5642 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.62733 |  | fast_wcs_hot_high | 0.62733 | 0.62733 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 10.041 |  | fast_wcs_hot_high | 10.041 | 10.041 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.64056 |  | fast_wcs_hot_high | 0.64056 | 0.64056 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 12.725 | dB | fast_wcs_hot_high | 12.725 | 12.725 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 6.8873e-10 | % | fast_wcs_hot_high | 6.8873e-10 | 6.8873e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 29.995 | mW | fast_wcs_hot_high | 29.995 | 29.995 | missed |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 12.813 | dB | fast_wcs_hot_high temp=85 vdd=1.08 | 12.725 | 12.813 | met |

## tt_ground_double

`signoff sim benches/crossings.toml sp noise startup --corner tt_ground_double --samples 0 --out build/crossings/tt_ground_double -j 4` exited with 1, and `signoff sim benches/crossings.toml op --corner tt_ground_double --samples 0 --out build/crossings/tt_ground_double_op -j 4 --schematic` with 0.

| Bench | Figure | Value |
|---|---|---|
| sp | s21_high_min_db | 21.43 |
| sp | s11_high_max_db | -7.373 |
| sp | k_high_min | 0.4739 |
| sp | delta_high_max | 0.6507 |
| sp | s21_high_centre_db | 24.4 |
| sp | s11_low_max_db | -7.512 |
| sp | k_low_min | 3.121 |
| sp | delta_low_max | 0.6664 |
| sp | s21_low_centre_db | 11.14 |
| sp | step_db | 13.25 |
| noise | nf_high_max_db | 2.257 |
| noise | nf_low_max_db | 4.248 |
| startup | settle_error_pct | 2.895e-10 |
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
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 21.429 | dB | tt_ground_double | 21.429 | 21.429 | met |
| High-gain noise figure, greatest over 6.0 to 7.5 GHz | at most 4.5 | 2.257 | dB | tt_ground_double | 2.257 | 2.257 | met |
| High-gain noise figure at typical, greatest over 6.0 to 7.5 GHz | at most 3.5 | 2.257 | dB | tt_ground_double | 2.257 | 2.257 | met (stretch) |
| High-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.3735 | dB | tt_ground_double | -7.3735 | -7.3735 | met |
| Low-gain S11, greatest over 6.0 to 7.5 GHz | at most -6 | -7.5115 | dB | tt_ground_double | -7.5115 | -7.5115 | met |
| High-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 0.47395 |  | tt_ground_double | 0.47395 | 0.47395 | missed |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.65072 |  | tt_ground_double | 0.65072 | 0.65072 | met |
| Low-gain Rollett k, least over 0.5 to 20 GHz (must stay above 1) | at least 1 | 3.121 |  | tt_ground_double | 3.121 | 3.121 | met |
| Low-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.66643 |  | tt_ground_double | 0.66643 | 0.66643 | met |
| S21 step between ranges at 6.75 GHz, untrimmed | at least 10, at most 14 | 13.252 | dB | tt_ground_double | 13.252 | 13.252 | met |
| Bias current error 5 us after the end of a 10 us supply ramp, against its final value | at most 10 | 2.8948e-10 | % | tt_ground_double | 2.8948e-10 | 2.8948e-10 | met |
| Supply power, high-gain range, at typical | at most 28 | 24.785 | mW | tt_ground_double | 24.785 | 24.785 | met |
| S21 step between ranges at 6.75 GHz, ff with bcs passives at 85 C, at 1.08 and 1.32 V | at least 10, at most 14 | 13.029 | dB | tt_ground_double temp=85 vdd=1.08 | 12.917 | 13.029 | met |
