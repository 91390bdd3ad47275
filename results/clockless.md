# Clockless variant, whole circuit

Written by `signoff sim sweeps/clockless.toml BENCH --corner CORNER --samples 0, one run for each folder below` (onelac/sweep.py) from commit 7a6bc6f with uncommitted changes on 2026-12-22.

The whole clockless macro with its control as kit-cell transistors (extracted window core, other cells schematic), at 1 ns steps, reltol 1e-4 and abstol 1e-13. Only the runs listed here were made; every other row of sweeps/clockless.toml stays open in signoff/pending.

| Row | Where | Value | Unit | Limit | Status |
|---|---|---|---|---|---|
| clockless_latency | tt | 153.608 | ns | at most 250 | met |
| clockless_latency_missed | tt | 0.0 | events | at most 0 | met |
| clockless_latency_extra | tt | 0.0 | events | at most 0 | met |
| clockless_latency | slow_cold | 177.913 | ns | at most 250 | met |
| clockless_latency_missed | slow_cold | 0.0 | events | at most 0 | met |
| clockless_latency_extra | slow_cold | 0.0 | events | at most 0 | met |
| clockless_latency | fast_hot | 179.246 | ns | at most 250 | met |
| clockless_latency_missed | fast_hot | 0.0 | events | at most 0 | met |
| clockless_latency_extra | fast_hot | 0.0 | events | at most 0 | met |
| clockless_wake_wrong | tt | 0.0 | events | at most 0 | met |
| clockless_wake_first | tt | 5.15432 | us | at most 10 | met |
| clockless_wake_wrong | slow_cold | 0.0 | events | at most 0 | met |
| clockless_wake_first | slow_cold | 5.19243 | us | at most 10 | met |
| clockless_wake_wrong | fast_hot | 0.0 | events | at most 0 | met |
| clockless_wake_first | fast_hot | 5.05494 | us | at most 10 | met |
| clockless_park_armed | tt park=0.09 | 5.37817 | us | at most 10 | met |
| clockless_park_armed | tt park=0.51 | 5.13307 | us | at most 10 | met |
| clockless_park_wrong | tt park=0.09 | 0.0 | events | at most 0 | met |
| clockless_park_wrong | tt park=0.51 | 0.0 | events | at most 0 | met |
| clockless_park_armed | slow_cold park=0.09 | 6.50062 | us | at most 10 | met |
| clockless_park_armed | slow_cold park=0.51 | 6.20047 | us | at most 10 | met |
| clockless_park_wrong | slow_cold park=0.09 | 0.0 | events | at most 0 | met |
| clockless_park_wrong | slow_cold park=0.51 | 0.0 | events | at most 0 | met |
| clockless_park_armed | fast_hot park=0.09 | 4.16795 | us | at most 10 | met |
| clockless_park_armed | fast_hot park=0.51 | 3.97965 | us | at most 10 | met |
| clockless_park_wrong | fast_hot park=0.09 | 0.0 | events | at most 0 | met |
| clockless_park_wrong | fast_hot park=0.51 | 0.0 | events | at most 0 | met |
| clockless_slowhost_wrong | tt | 0.0 | events | at most 0 | met |
| clockless_slowhost_unflagged | tt | 0.0 | gaps | at most 0 | met |
| clockless_slowhost_false_flags | tt | 0.0 | events | at most 0 | met |
| clockless_slowhost_trace_missed | tt | 0.0 | events | at most 0 | met |

Every row listed is met.
