# Margins

<!-- wire loads: begin -->
| Row | Corner | Limit | Normal wires | Margin | Doubled wires | Margin |
|---|---|---|---|---|---|---|
| phase_margin | tt_0p70V_25C | ≥ 50 deg | 54.49 | +4.49 | 54.61 | +4.61 |
| phase_margin | ss_0p665V_125C | ≥ 50 deg | 53.02 | +3.02 | 52.57 | +2.57 |
| relock | tt_0p70V_25C | ≤ 1000 ns | 272 | +728 | failed (the command of bench model exited with 1) |  |
| logic_bench | tt_0p70V_25C | ≤ 0 | 0 | +0 | no wire loads (RTL) |  |
<!-- wire loads: end -->

<!-- crossings: begin -->
| Crossing | From | Moved |
|---|---|---|
| slow-cold | ss_0p665V_125C | temp = -40 |

| Bench | slow-cold | fast-hot |
|---|---|---|
| model | ran | ran |

| Row | Limit | slow-cold | fast-hot |
|---|---|---|---|
| phase_margin | ≥ 50 deg | 53.9 (+3.9) | 49 (-1) |
| relock | ≤ 1000 ns | failed (exited with 1) | 204 (+796) |
<!-- crossings: end -->

<!-- rerun slow-cold model: begin -->
| Row | Limit | slow-cold |
|---|---|---|
| relock | ≤ 1000 ns | 310 (+690) |
<!-- rerun slow-cold model: end -->
