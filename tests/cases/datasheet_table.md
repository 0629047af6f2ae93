| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21, least over 6.0 to 7.5 GHz | at least 16 | 17.5 | dB | slow_cold | 17.5 | 24.2 | met |
| High-gain \|delta\|, greatest over 0.5 to 20 GHz (must stay below 1) | at most 1 | 0.677 |  | fast_cold | 0.633 | 0.677 | met |
| Time for a 6.75 GHz tone to come within 1 dB of its final amplitude after a range toggle | at most 20 | 25.1 | ns | slow_cold | 8.85 | 25.1 | missed (stretch) |
