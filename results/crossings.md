# Corner crossings

Written by `make crossings` (onelac/sweep.py) from commit dbb5c96 with uncommitted changes on 2026-12-22.

Each block's shortest testbench and sine_half, run once at each crossing of the corner ranges (extracted window core, other cells schematic). A row that is not met is marked.

| Row | Where | Value | Unit | Limit | Status |
|---|---|---|---|---|---|
| sine_missed | slow_cold_fast_rc | 0.0 | events | at most 0 | met |
| sine_missed | fast_hot_low_supply | 0.0 | events | at most 0 | met |
| sine_missed | fast_hot_slow_rc | 0.0 | events | at most 0 | met |
| sine_extra | slow_cold_fast_rc | 0.0 | events | at most 0 | met |
| sine_extra | fast_hot_low_supply | 0.0 | events | at most 0 | met |
| sine_extra | fast_hot_slow_rc | 0.0 | events | at most 0 | met |
| bias_startup | slow_cold_fast_rc | 0.136693 | us | at most 2 | met |
| bias_startup | fast_hot_low_supply | 0.074956 | us | at most 2 | met |
| bias_startup | fast_hot_slow_rc | 0.023247 | us | at most 2 | met |
| powerdown | slow_cold_fast_rc | 0.0080631971685 | uA | at most 0.5 | met |
| powerdown | fast_hot_low_supply | 0.098172939 | uA | at most 0.5 | met |
| powerdown | fast_hot_slow_rc | 0.106700556 | uA | at most 0.5 | met |
| sine_low_missed | slow_cold_fast_rc polarity=-1 | 0.0 | events | at most 0 | met |
| sine_low_missed | fast_hot_low_supply polarity=-1 | 0.0 | events | at most 0 | met |
| sine_low_missed | fast_hot_slow_rc polarity=-1 | 0.0 | events | at most 0 | met |
| sine_low_extra | slow_cold_fast_rc polarity=-1 | 0.0 | events | at most 0 | met |
| sine_low_extra | fast_hot_low_supply polarity=-1 | 0.0 | events | at most 0 | met |
| sine_low_extra | fast_hot_slow_rc polarity=-1 | 0.0 | events | at most 0 | met |
| powerdown_low_vddd | slow_cold_fast_rc vddd=1.08 | 0.0080631971685 | uA | at most 0.5 | met |
| powerdown_low_vddd | fast_hot_low_supply vddd=1.08 | 0.098172939 | uA | at most 0.5 | met |
| powerdown_low_vddd | fast_hot_slow_rc vddd=1.08 | 0.103174474 | uA | at most 0.5 | met |
| powerdown_cold | slow_cold_fast_rc | 0.019776310807 | uA | at most 0.5 | met |
| powerdown_cold | fast_hot_low_supply | 0.091909278 | uA | at most 0.5 | met |
| powerdown_cold | fast_hot_slow_rc | 0.096509708 | uA | at most 0.5 | met |
| powerdown_cold_low_vddd | slow_cold_fast_rc vddd=1.08 | 0.019776310807 | uA | at most 0.5 | met |
| powerdown_cold_low_vddd | fast_hot_low_supply vddd=1.08 | 0.091909278 | uA | at most 0.5 | met |
| powerdown_cold_low_vddd | fast_hot_slow_rc vddd=1.08 | 0.096824602 | uA | at most 0.5 | met |
| tree_settle | slow_cold_fast_rc | 72.808 | ns | at most 150 | met |
| tree_settle | fast_hot_low_supply | 77.932 | ns | at most 150 | met |
| tree_settle | fast_hot_slow_rc | 90.152 | ns | at most 150 | met |
| tree_settle_down | slow_cold_fast_rc | 81.301 | ns | at most 150 | met |
| tree_settle_down | fast_hot_low_supply | 81.021 | ns | at most 150 | met |
| tree_settle_down | fast_hot_slow_rc | 88.717 | ns | at most 150 | met |
| window_delay_up | slow_cold_fast_rc | 155.42 | ns | at most 200 | met |
| window_delay_up | fast_hot_low_supply | 115.65 | ns | at most 200 | met |
| window_delay_up | fast_hot_slow_rc | 127.24 | ns | at most 200 | met |
| window_delay_dn | slow_cold_fast_rc | 109.57 | ns | at most 200 | met |
| window_delay_dn | fast_hot_low_supply | 89.18 | ns | at most 200 | met |
| window_delay_dn | fast_hot_slow_rc | 103.23 | ns | at most 200 | met |
| window_delay_bottom | slow_cold_fast_rc | 100.34 | ns | at most 200 | met |
| window_delay_bottom | fast_hot_low_supply | 15.38 | ns | at most 200 | met |
| window_delay_bottom | fast_hot_slow_rc | 51.18 | ns | at most 200 | met |
| window_delay_top | slow_cold_fast_rc | 159.55 | ns | at most 200 | met |
| window_delay_top | fast_hot_low_supply | 119.87 | ns | at most 200 | met |
| window_delay_top | fast_hot_slow_rc | 130.46 | ns | at most 200 | met |
| window_recovery | slow_cold_fast_rc | 119.32 | ns | at most 160 | met |
| window_recovery | fast_hot_low_supply | 99.79 | ns | at most 160 | met |
| window_recovery | fast_hot_slow_rc | 104.11 | ns | at most 160 | met |
| select_settle | slow_cold_fast_rc | 146.43 | ns | at most 200 | met |
| select_settle | fast_hot_low_supply | 111.73 | ns | at most 200 | met |
| select_settle | fast_hot_slow_rc | 113.72 | ns | at most 200 | met |
| select_errors | slow_cold_fast_rc | 0.0 | cases | at most 0 | met |
| select_errors | fast_hot_low_supply | 0.0 | cases | at most 0 | met |
| select_errors | fast_hot_slow_rc | 0.0 | cases | at most 0 | met |

Every row is met.
