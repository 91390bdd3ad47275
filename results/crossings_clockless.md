# Clockless variant at the crossing of its supplies

Written by `make crossings-clockless` (onelac/records/sweep.py) from commit 23e8db7 on 2026-12-23.

The clockless block testbenches and the mixed-level sine_half, both halves, at fast_hot_split_supply (sweeps/crossings_clockless.toml): fast_hot with vdda at its low end and vddd at its high end (extracted window core, other cells schematic). The mixed-level figures are sine_half's post run on each run's folder, because signoff voids every co-simulated run.

## Block testbenches

| Row | Where | Value | Unit | Limit | Status |
|---|---|---|---|---|---|
| mutex_both | fast_hot_split_supply | 0.0 | cases | at most 0 | met |
| mutex_unresolved | fast_hot_split_supply | 0.0 | cases | at most 0 | met |
| mutex_wrong | fast_hot_split_supply | 0.0 | cases | at most 0 | met |
| mutex_resolve | fast_hot_split_supply | 0.197447 | ns | at most 2 | met |
| latch_both | fast_hot_split_supply | 0.0 | cases | at most 0 | met |
| latch_unresolved | fast_hot_split_supply | 0.0 | cases | at most 0 | met |
| latch_wrong | fast_hot_split_supply | 0.0 | cases | at most 0 | met |
| latch_resolve | fast_hot_split_supply | 0.401507 | ns | at most 2 | met |
| latch_clear | fast_hot_split_supply | 0.1438 | ns | at most 2 | met |
| delay_margin | fast_hot_split_supply | 62.292 | ns | at least 40 | met |
| delay_max | fast_hot_split_supply | 174.09 | ns | at most 400 | met |
| delay_restart | fast_hot_split_supply | 1.077 | ns | at most 5 | met |
| delay_errors | fast_hot_split_supply | 0.0 | cases | at most 0 | met |
| delay_floor | fast_hot_split_supply | 173.607 | ns | at least 144 | met |
| arbitration_wrong | fast_hot_split_supply | 0.0 | cases | at most 0 | met |
| arbitration_span | fast_hot_split_supply | 0.0 | sweeps | at most 0 | met |
| arbitration_gaps | fast_hot_split_supply | 0.0 | steps | at most 0 | met |
| arbitration_setup_hold | fast_hot_split_supply | 0.0 | edges | at most 0 | met |

## sine_half at the mixed level

| Row | Where | Value | Unit | Limit | Status |
|---|---|---|---|---|---|
| clockless_sine_missed | fast_hot_split_supply polarity=1 | 0 | events | at most 0 | met |
| clockless_sine_extra | fast_hot_split_supply polarity=1 | 0 | events | at most 0 | met |
| clockless_lost_flags | fast_hot_split_supply polarity=1 | 0 | events | at most 0 | met |
| clockless_sine_timing | fast_hot_split_supply polarity=1 | 0 | runs | at most 0 | met |
| clockless_sine_late | fast_hot_split_supply polarity=1 | 0 | edges | at most 0 | met |
| clockless_sine_missed | fast_hot_split_supply polarity=-1 | 0 | events | at most 0 | met |
| clockless_sine_extra | fast_hot_split_supply polarity=-1 | 0 | events | at most 0 | met |
| clockless_lost_flags | fast_hot_split_supply polarity=-1 | 0 | events | at most 0 | met |
| clockless_sine_timing | fast_hot_split_supply polarity=-1 | 0 | runs | at most 0 | met |
| clockless_sine_late | fast_hot_split_supply polarity=-1 | 0 | edges | at most 0 | met |

Every row is met.
