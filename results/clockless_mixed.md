# Clockless variant, whole circuit at the mixed level

Written by `make clockless-sweep in a clone of commit 105cc48, its 40 kHz runs by the same signoff sim command run at tt and then at slow_cold and fast_hot` (onelac/records/clockless_levels.py) from commit 6ae8410 with uncommitted changes on 2026-12-23.

The control as its synthesised netlist in Icarus with the delays of the corner's Liberty (typical at tt, slow at slow_cold, fast at fast_hot), everything else transistors, the window core extracted and the other cells schematic (sweeps/clockless_mixed.toml). Each figure is the bench's post run on the run's folder, because signoff voids every co-simulated run (signoff/pending gives the reason). A stretch row is printed and gates nothing.

| Row | Corner | Point | Value | Unit | Limit | Status |
|---|---|---|---|---|---|---|
| clockless_sine_missed | tt | polarity = 1 | 0 | events | at most 0 | met |
| clockless_sine_missed | tt | polarity = -1 | 0 | events | at most 0 | met |
| clockless_sine_missed | slow_cold | polarity = 1 | 0 | events | at most 0 | met |
| clockless_sine_missed | slow_cold | polarity = -1 | 0 | events | at most 0 | met |
| clockless_sine_missed | fast_hot | polarity = 1 | 0 | events | at most 0 | met |
| clockless_sine_missed | fast_hot | polarity = -1 | 0 | events | at most 0 | met |
| clockless_sine_extra | tt | polarity = 1 | 0 | events | at most 0 | met |
| clockless_sine_extra | tt | polarity = -1 | 0 | events | at most 0 | met |
| clockless_sine_extra | slow_cold | polarity = 1 | 0 | events | at most 0 | met |
| clockless_sine_extra | slow_cold | polarity = -1 | 0 | events | at most 0 | met |
| clockless_sine_extra | fast_hot | polarity = 1 | 0 | events | at most 0 | met |
| clockless_sine_extra | fast_hot | polarity = -1 | 0 | events | at most 0 | met |
| clockless_lost_flags | tt | polarity = 1 | 0 | events | at most 0 | met |
| clockless_lost_flags | tt | polarity = -1 | 0 | events | at most 0 | met |
| clockless_lost_flags | slow_cold | polarity = 1 | 0 | events | at most 0 | met |
| clockless_lost_flags | slow_cold | polarity = -1 | 0 | events | at most 0 | met |
| clockless_lost_flags | fast_hot | polarity = 1 | 0 | events | at most 0 | met |
| clockless_lost_flags | fast_hot | polarity = -1 | 0 | events | at most 0 | met |
| clockless_sine_timing | tt | polarity = 1 | 0 | runs | at most 0 | met |
| clockless_sine_timing | tt | polarity = -1 | 0 | runs | at most 0 | met |
| clockless_sine_timing | slow_cold | polarity = 1 | 0 | runs | at most 0 | met |
| clockless_sine_timing | slow_cold | polarity = -1 | 0 | runs | at most 0 | met |
| clockless_sine_timing | fast_hot | polarity = 1 | 0 | runs | at most 0 | met |
| clockless_sine_timing | fast_hot | polarity = -1 | 0 | runs | at most 0 | met |
| clockless_sine_late | tt | polarity = 1 | 0 | edges | at most 0 | met |
| clockless_sine_late | tt | polarity = -1 | 0 | edges | at most 0 | met |
| clockless_sine_late | slow_cold | polarity = 1 | 0 | edges | at most 0 | met |
| clockless_sine_late | slow_cold | polarity = -1 | 0 | edges | at most 0 | met |
| clockless_sine_late | fast_hot | polarity = 1 | 0 | edges | at most 0 | met |
| clockless_sine_late | fast_hot | polarity = -1 | 0 | edges | at most 0 | met |
| clockless_sine_missed_mismatch | fast_hot | sample 1 | 0 | events | at most 0 | met |
| clockless_sine_missed_mismatch | fast_hot | sample 2 | 0 | events | at most 0 | met |
| clockless_sine_missed_mismatch | fast_hot | sample 3 | 0 | events | at most 0 | met |
| clockless_sine_missed_mismatch | fast_hot | sample 4 | 0 | events | at most 0 | met |
| clockless_sine_extra_mismatch | fast_hot | sample 1 | 0 | events | at most 0 | met |
| clockless_sine_extra_mismatch | fast_hot | sample 2 | 0 | events | at most 0 | met |
| clockless_sine_extra_mismatch | fast_hot | sample 3 | 0 | events | at most 0 | met |
| clockless_sine_extra_mismatch | fast_hot | sample 4 | 0 | events | at most 0 | met |
| clockless_sine_timing_mismatch | fast_hot | sample 1 | 0 | runs | at most 0 | met |
| clockless_sine_timing_mismatch | fast_hot | sample 2 | 0 | runs | at most 0 | met |
| clockless_sine_timing_mismatch | fast_hot | sample 3 | 0 | runs | at most 0 | met |
| clockless_sine_timing_mismatch | fast_hot | sample 4 | 0 | runs | at most 0 | met |
| clockless_sine_late_mismatch | fast_hot | sample 1 | 0 | edges | at most 0 | met |
| clockless_sine_late_mismatch | fast_hot | sample 2 | 0 | edges | at most 0 | met |
| clockless_sine_late_mismatch | fast_hot | sample 3 | 0 | edges | at most 0 | met |
| clockless_sine_late_mismatch | fast_hot | sample 4 | 0 | edges | at most 0 | met |
| clockless_fast_sine_missed | tt | frequency = 20000.0, polarity = 1 | 0 | events | at most 0 | met |
| clockless_fast_sine_missed | tt | frequency = 20000.0, polarity = -1 | 0 | events | at most 0 | met |
| clockless_fast_sine_missed | slow_cold | frequency = 20000.0, polarity = 1 | 0 | events | at most 0 | met |
| clockless_fast_sine_missed | slow_cold | frequency = 20000.0, polarity = -1 | 0 | events | at most 0 | met |
| clockless_fast_sine_missed | fast_hot | frequency = 20000.0, polarity = 1 | 0 | events | at most 0 | met |
| clockless_fast_sine_missed | fast_hot | frequency = 20000.0, polarity = -1 | 0 | events | at most 0 | met |
| clockless_fast_sine_extra | tt | frequency = 20000.0, polarity = 1 | 0 | events | at most 0 | met |
| clockless_fast_sine_extra | tt | frequency = 20000.0, polarity = -1 | 0 | events | at most 0 | met |
| clockless_fast_sine_extra | slow_cold | frequency = 20000.0, polarity = 1 | 0 | events | at most 0 | met |
| clockless_fast_sine_extra | slow_cold | frequency = 20000.0, polarity = -1 | 0 | events | at most 0 | met |
| clockless_fast_sine_extra | fast_hot | frequency = 20000.0, polarity = 1 | 0 | events | at most 0 | met |
| clockless_fast_sine_extra | fast_hot | frequency = 20000.0, polarity = -1 | 0 | events | at most 0 | met |
| clockless_fast_sine_timing | tt | frequency = 20000.0, polarity = 1 | 0 | runs | at most 0 | met |
| clockless_fast_sine_timing | tt | frequency = 20000.0, polarity = -1 | 0 | runs | at most 0 | met |
| clockless_fast_sine_timing | slow_cold | frequency = 20000.0, polarity = 1 | 0 | runs | at most 0 | met |
| clockless_fast_sine_timing | slow_cold | frequency = 20000.0, polarity = -1 | 0 | runs | at most 0 | met |
| clockless_fast_sine_timing | fast_hot | frequency = 20000.0, polarity = 1 | 0 | runs | at most 0 | met |
| clockless_fast_sine_timing | fast_hot | frequency = 20000.0, polarity = -1 | 0 | runs | at most 0 | met |
| clockless_fast_sine_late | tt | frequency = 20000.0, polarity = 1 | 0 | edges | at most 0 | met |
| clockless_fast_sine_late | tt | frequency = 20000.0, polarity = -1 | 0 | edges | at most 0 | met |
| clockless_fast_sine_late | slow_cold | frequency = 20000.0, polarity = 1 | 0 | edges | at most 0 | met |
| clockless_fast_sine_late | slow_cold | frequency = 20000.0, polarity = -1 | 0 | edges | at most 0 | met |
| clockless_fast_sine_late | fast_hot | frequency = 20000.0, polarity = 1 | 0 | edges | at most 0 | met |
| clockless_fast_sine_late | fast_hot | frequency = 20000.0, polarity = -1 | 0 | edges | at most 0 | met |
| clockless_sine_40k_missed | tt | frequency = 40000.0, polarity = 1 | 0 | events | at most 0 | stretch, met |
| clockless_sine_40k_missed | tt | frequency = 40000.0, polarity = -1 | 0 | events | at most 0 | stretch, met |
| clockless_sine_40k_missed | slow_cold | frequency = 40000.0, polarity = 1 | 0 | events | at most 0 | stretch, met |
| clockless_sine_40k_missed | slow_cold | frequency = 40000.0, polarity = -1 | 0 | events | at most 0 | stretch, met |
| clockless_sine_40k_missed | fast_hot | frequency = 40000.0, polarity = 1 | 0 | events | at most 0 | stretch, met |
| clockless_sine_40k_missed | fast_hot | frequency = 40000.0, polarity = -1 | 0 | events | at most 0 | stretch, met |
| clockless_sine_40k_extra | tt | frequency = 40000.0, polarity = 1 | 0 | events | at most 0 | stretch, met |
| clockless_sine_40k_extra | tt | frequency = 40000.0, polarity = -1 | 0 | events | at most 0 | stretch, met |
| clockless_sine_40k_extra | slow_cold | frequency = 40000.0, polarity = 1 | 0 | events | at most 0 | stretch, met |
| clockless_sine_40k_extra | slow_cold | frequency = 40000.0, polarity = -1 | 0 | events | at most 0 | stretch, met |
| clockless_sine_40k_extra | fast_hot | frequency = 40000.0, polarity = 1 | 0 | events | at most 0 | stretch, met |
| clockless_sine_40k_extra | fast_hot | frequency = 40000.0, polarity = -1 | 0 | events | at most 0 | stretch, met |
| clockless_wake_wrong | tt |  | 0 | events | at most 0 | met |
| clockless_wake_wrong | slow_cold |  | 0 | events | at most 0 | met |
| clockless_wake_wrong | fast_hot |  | 0 | events | at most 0 | met |
| clockless_wake_first | tt |  | 5.15456 | us | at most 10 | met |
| clockless_wake_first | slow_cold |  | 5.19318 | us | at most 10 | met |
| clockless_wake_first | fast_hot |  | 5.05437 | us | at most 10 | met |
| clockless_wake_timing | tt |  | 0 | runs | at most 0 | met |
| clockless_wake_timing | slow_cold |  | 0 | runs | at most 0 | met |
| clockless_wake_timing | fast_hot |  | 0 | runs | at most 0 | met |
| clockless_wake_late | tt |  | 0 | edges | at most 0 | met |
| clockless_wake_late | slow_cold |  | 0 | edges | at most 0 | met |
| clockless_wake_late | fast_hot |  | 0 | edges | at most 0 | met |
| clockless_park_armed | tt | park = 0.09 | 5.42174 | us | at most 10 | met |
| clockless_park_armed | tt | park = 0.51 | 5.17667 | us | at most 10 | met |
| clockless_park_armed | slow_cold | park = 0.09 | 6.53496 | us | at most 10 | met |
| clockless_park_armed | slow_cold | park = 0.51 | 6.23445 | us | at most 10 | met |
| clockless_park_armed | fast_hot | park = 0.09 | 4.15798 | us | at most 10 | met |
| clockless_park_armed | fast_hot | park = 0.51 | 3.96991 | us | at most 10 | met |
| clockless_park_wrong | tt | park = 0.09 | 0 | events | at most 0 | met |
| clockless_park_wrong | tt | park = 0.51 | 0 | events | at most 0 | met |
| clockless_park_wrong | slow_cold | park = 0.09 | 0 | events | at most 0 | met |
| clockless_park_wrong | slow_cold | park = 0.51 | 0 | events | at most 0 | met |
| clockless_park_wrong | fast_hot | park = 0.09 | 0 | events | at most 0 | met |
| clockless_park_wrong | fast_hot | park = 0.51 | 0 | events | at most 0 | met |
| clockless_park_timing | tt | park = 0.09 | 0 | runs | at most 0 | met |
| clockless_park_timing | tt | park = 0.51 | 0 | runs | at most 0 | met |
| clockless_park_timing | slow_cold | park = 0.09 | 0 | runs | at most 0 | met |
| clockless_park_timing | slow_cold | park = 0.51 | 0 | runs | at most 0 | met |
| clockless_park_timing | fast_hot | park = 0.09 | 0 | runs | at most 0 | met |
| clockless_park_timing | fast_hot | park = 0.51 | 0 | runs | at most 0 | met |
| clockless_park_late | tt | park = 0.09 | 0 | edges | at most 0 | met |
| clockless_park_late | tt | park = 0.51 | 0 | edges | at most 0 | met |
| clockless_park_late | slow_cold | park = 0.09 | 0 | edges | at most 0 | met |
| clockless_park_late | slow_cold | park = 0.51 | 0 | edges | at most 0 | met |
| clockless_park_late | fast_hot | park = 0.09 | 0 | edges | at most 0 | met |
| clockless_park_late | fast_hot | park = 0.51 | 0 | edges | at most 0 | met |
| clockless_slowhost_wrong | tt |  | 0 | events | at most 0 | met |
| clockless_slowhost_wrong | slow_cold |  | 0 | events | at most 0 | met |
| clockless_slowhost_wrong | fast_hot |  | 0 | events | at most 0 | met |
| clockless_slowhost_unflagged | tt |  | 0 | gaps | at most 0 | met |
| clockless_slowhost_unflagged | slow_cold |  | 0 | gaps | at most 0 | met |
| clockless_slowhost_unflagged | fast_hot |  | 0 | gaps | at most 0 | met |
| clockless_slowhost_false_flags | tt |  | 0 | events | at most 0 | met |
| clockless_slowhost_false_flags | slow_cold |  | 0 | events | at most 0 | met |
| clockless_slowhost_false_flags | fast_hot |  | 0 | events | at most 0 | met |
| clockless_slowhost_trace_missed | tt |  | 0 | events | at most 0 | met |
| clockless_slowhost_trace_missed | slow_cold |  | 0 | events | at most 0 | met |
| clockless_slowhost_trace_missed | fast_hot |  | 0 | events | at most 0 | met |
| clockless_slowhost_timing | tt |  | 0 | runs | at most 0 | met |
| clockless_slowhost_timing | slow_cold |  | 0 | runs | at most 0 | met |
| clockless_slowhost_timing | fast_hot |  | 0 | runs | at most 0 | met |
| clockless_slowhost_late | tt |  | 0 | edges | at most 0 | met |
| clockless_slowhost_late | slow_cold |  | 0 | edges | at most 0 | met |
| clockless_slowhost_late | fast_hot |  | 0 | edges | at most 0 | met |
| clockless_latency | tt | t_quiet = 0 | 154.154 | ns | at most 250 | met |
| clockless_latency | tt | t_quiet = 2.1e-05 | 154.154 | ns | at most 250 | met |
| clockless_latency | slow_cold | t_quiet = 0 | 179.068 | ns | at most 250 | met |
| clockless_latency | slow_cold | t_quiet = 2.1e-05 | 179.067 | ns | at most 250 | met |
| clockless_latency | fast_hot | t_quiet = 0 | 179.319 | ns | at most 250 | met |
| clockless_latency | fast_hot | t_quiet = 2.1e-05 | 179.314 | ns | at most 250 | met |
| clockless_latency_missed | tt | t_quiet = 0 | 0 | events | at most 0 | met |
| clockless_latency_missed | tt | t_quiet = 2.1e-05 | 0 | events | at most 0 | met |
| clockless_latency_missed | slow_cold | t_quiet = 0 | 0 | events | at most 0 | met |
| clockless_latency_missed | slow_cold | t_quiet = 2.1e-05 | 0 | events | at most 0 | met |
| clockless_latency_missed | fast_hot | t_quiet = 0 | 0 | events | at most 0 | met |
| clockless_latency_missed | fast_hot | t_quiet = 2.1e-05 | 0 | events | at most 0 | met |
| clockless_latency_extra | tt | t_quiet = 0 | 0 | events | at most 0 | met |
| clockless_latency_extra | tt | t_quiet = 2.1e-05 | 0 | events | at most 0 | met |
| clockless_latency_extra | slow_cold | t_quiet = 0 | 0 | events | at most 0 | met |
| clockless_latency_extra | slow_cold | t_quiet = 2.1e-05 | 0 | events | at most 0 | met |
| clockless_latency_extra | fast_hot | t_quiet = 0 | 0 | events | at most 0 | met |
| clockless_latency_extra | fast_hot | t_quiet = 2.1e-05 | 0 | events | at most 0 | met |
| clockless_loop_cycle | tt | t_quiet = 0 | 244.886 | ns | at most 450 | met |
| clockless_loop_cycle | tt | t_quiet = 2.1e-05 | 244.918 | ns | at most 450 | met |
| clockless_loop_cycle | slow_cold | t_quiet = 0 | 299.996 | ns | at most 450 | met |
| clockless_loop_cycle | slow_cold | t_quiet = 2.1e-05 | 299.988 | ns | at most 450 | met |
| clockless_loop_cycle | fast_hot | t_quiet = 0 | 187.779 | ns | at most 450 | met |
| clockless_loop_cycle | fast_hot | t_quiet = 2.1e-05 | 187.843 | ns | at most 450 | met |
| clockless_quiet | tt | t_quiet = 2.1e-05 | 0 | edges | at most 0 | met |
| clockless_quiet | slow_cold | t_quiet = 2.1e-05 | 0 | edges | at most 0 | met |
| clockless_quiet | fast_hot | t_quiet = 2.1e-05 | 0 | edges | at most 0 | met |
| clockless_latency_timing | tt | t_quiet = 0 | 0 | runs | at most 0 | met |
| clockless_latency_timing | tt | t_quiet = 2.1e-05 | 0 | runs | at most 0 | met |
| clockless_latency_timing | slow_cold | t_quiet = 0 | 0 | runs | at most 0 | met |
| clockless_latency_timing | slow_cold | t_quiet = 2.1e-05 | 0 | runs | at most 0 | met |
| clockless_latency_timing | fast_hot | t_quiet = 0 | 0 | runs | at most 0 | met |
| clockless_latency_timing | fast_hot | t_quiet = 2.1e-05 | 0 | runs | at most 0 | met |
| clockless_latency_late | tt | t_quiet = 0 | 0 | edges | at most 0 | met |
| clockless_latency_late | tt | t_quiet = 2.1e-05 | 0 | edges | at most 0 | met |
| clockless_latency_late | slow_cold | t_quiet = 0 | 0 | edges | at most 0 | met |
| clockless_latency_late | slow_cold | t_quiet = 2.1e-05 | 0 | edges | at most 0 | met |
| clockless_latency_late | fast_hot | t_quiet = 0 | 0 | edges | at most 0 | met |
| clockless_latency_late | fast_hot | t_quiet = 2.1e-05 | 0 | edges | at most 0 | met |
| clockless_ripple_missed | tt |  | 0 | events | at most 0 | met |
| clockless_ripple_missed | slow_cold |  | 0 | events | at most 0 | met |
| clockless_ripple_missed | fast_hot |  | 0 | events | at most 0 | met |
| clockless_ripple_extra | tt |  | 0 | events | at most 0 | met |
| clockless_ripple_extra | slow_cold |  | 0 | events | at most 0 | met |
| clockless_ripple_extra | fast_hot |  | 2 | events | at most 0 | NOT MET |
| clockless_ripple_timing | tt |  | 0 | runs | at most 0 | met |
| clockless_ripple_timing | slow_cold |  | 0 | runs | at most 0 | met |
| clockless_ripple_timing | fast_hot |  | 0 | runs | at most 0 | met |
| clockless_ripple_late | tt |  | 0 | edges | at most 0 | met |
| clockless_ripple_late | slow_cold |  | 0 | edges | at most 0 | met |
| clockless_ripple_late | fast_hot |  | 0 | edges | at most 0 | met |
| clockless_powerdown_wrong | tt |  | 0 | events | at most 0 | met |
| clockless_powerdown_wrong | slow_cold |  | 0 | events | at most 0 | met |
| clockless_powerdown_wrong | fast_hot |  | 0 | events | at most 0 | met |
| clockless_powerdown_rearm | tt |  | 4.59974 | us | at most 10 | met |
| clockless_powerdown_rearm | slow_cold |  | 5.01554 | us | at most 10 | met |
| clockless_powerdown_rearm | fast_hot |  | 3.03002 | us | at most 10 | met |
| clockless_powerdown_request | tt |  | 0 | runs | at most 0 | met |
| clockless_powerdown_request | slow_cold |  | 0 | runs | at most 0 | met |
| clockless_powerdown_request | fast_hot |  | 0 | runs | at most 0 | met |
| clockless_powerdown_unflagged | tt |  | 0 | gaps | at most 0 | met |
| clockless_powerdown_unflagged | slow_cold |  | 0 | gaps | at most 0 | met |
| clockless_powerdown_unflagged | fast_hot |  | 0 | gaps | at most 0 | met |
| clockless_powerdown_timing | tt |  | 0 | runs | at most 0 | met |
| clockless_powerdown_timing | slow_cold |  | 0 | runs | at most 0 | met |
| clockless_powerdown_timing | fast_hot |  | 0 | runs | at most 0 | met |
| clockless_powerdown_late | tt |  | 0 | edges | at most 0 | met |
| clockless_powerdown_late | slow_cold |  | 1 | edges | at most 0 | NOT MET |
| clockless_powerdown_late | fast_hot |  | 0 | edges | at most 0 | met |
| clockless_power | tt |  | 29.8237 | uW | at most 60 | met |
| clockless_power_stretch | tt |  | 29.8237 | uW | at most 30 | stretch, met |
| clockless_power_timing | tt |  | 0 | runs | at most 0 | met |
| clockless_power_late | tt |  | 0 | edges | at most 0 | met |

2 rows not met or not measured.

## Each row at its worst point

| Row | Limit | Worst | Margin | Worst at |
|---|---|---|---|---|
| clockless_sine_missed | at most 0 events | 0 | 0 | every point run |
| clockless_sine_extra | at most 0 events | 0 | 0 | every point run |
| clockless_lost_flags | at most 0 events | 0 | 0 | every point run |
| clockless_sine_timing | at most 0 runs | 0 | 0 | every point run |
| clockless_sine_late | at most 0 edges | 0 | 0 | every point run |
| clockless_sine_missed_mismatch | at most 0 events | 0 | 0 | every point run |
| clockless_sine_extra_mismatch | at most 0 events | 0 | 0 | every point run |
| clockless_sine_timing_mismatch | at most 0 runs | 0 | 0 | every point run |
| clockless_sine_late_mismatch | at most 0 edges | 0 | 0 | every point run |
| clockless_fast_sine_missed | at most 0 events | 0 | 0 | every point run |
| clockless_fast_sine_extra | at most 0 events | 0 | 0 | every point run |
| clockless_fast_sine_timing | at most 0 runs | 0 | 0 | every point run |
| clockless_fast_sine_late | at most 0 edges | 0 | 0 | every point run |
| clockless_sine_40k_missed (stretch) | at most 0 events | 0 | 0 | every point run |
| clockless_sine_40k_extra (stretch) | at most 0 events | 0 | 0 | every point run |
| clockless_wake_wrong | at most 0 events | 0 | 0 | every point run |
| clockless_wake_first | at most 10 us | 5.19318 | 4.80682 | slow_cold |
| clockless_wake_timing | at most 0 runs | 0 | 0 | every point run |
| clockless_wake_late | at most 0 edges | 0 | 0 | every point run |
| clockless_park_armed | at most 10 us | 6.53496 | 3.46504 | slow_cold, park = 0.09 |
| clockless_park_wrong | at most 0 events | 0 | 0 | every point run |
| clockless_park_timing | at most 0 runs | 0 | 0 | every point run |
| clockless_park_late | at most 0 edges | 0 | 0 | every point run |
| clockless_slowhost_wrong | at most 0 events | 0 | 0 | every point run |
| clockless_slowhost_unflagged | at most 0 gaps | 0 | 0 | every point run |
| clockless_slowhost_false_flags | at most 0 events | 0 | 0 | every point run |
| clockless_slowhost_trace_missed | at most 0 events | 0 | 0 | every point run |
| clockless_slowhost_timing | at most 0 runs | 0 | 0 | every point run |
| clockless_slowhost_late | at most 0 edges | 0 | 0 | every point run |
| clockless_latency | at most 250 ns | 179.319 | 70.681 | fast_hot, t_quiet = 0 |
| clockless_latency_missed | at most 0 events | 0 | 0 | every point run |
| clockless_latency_extra | at most 0 events | 0 | 0 | every point run |
| clockless_loop_cycle | at most 450 ns | 299.996 | 150.004 | slow_cold, t_quiet = 0 |
| clockless_quiet | at most 0 edges | 0 | 0 | every point run |
| clockless_latency_timing | at most 0 runs | 0 | 0 | every point run |
| clockless_latency_late | at most 0 edges | 0 | 0 | every point run |
| clockless_ripple_missed | at most 0 events | 0 | 0 | every point run |
| clockless_ripple_extra | at most 0 events | 2 | -2 | fast_hot |
| clockless_ripple_timing | at most 0 runs | 0 | 0 | every point run |
| clockless_ripple_late | at most 0 edges | 0 | 0 | every point run |
| clockless_powerdown_wrong | at most 0 events | 0 | 0 | every point run |
| clockless_powerdown_rearm | at most 10 us | 5.01554 | 4.98446 | slow_cold |
| clockless_powerdown_request | at most 0 runs | 0 | 0 | every point run |
| clockless_powerdown_unflagged | at most 0 gaps | 0 | 0 | every point run |
| clockless_powerdown_timing | at most 0 runs | 0 | 0 | every point run |
| clockless_powerdown_late | at most 0 edges | 1 | -1 | slow_cold |
| clockless_power | at most 60 uW | 29.8237 | 30.1763 | tt |
| clockless_power_stretch (stretch) | at most 30 uW | 29.8237 | 0.1763 | tt |
| clockless_power_timing | at most 0 runs | 0 | 0 | tt |
| clockless_power_late | at most 0 edges | 0 | 0 | tt |

## Cost of each run

ngspice's own analysis time (rusage time in the deck) on one core, with other runs sharing the machine; '(files)' marks a deck that printed none, timed by its run's files.

| Bench | Run | CPU s | Simulated us | CPU s per us |
|---|---|---|---|---|
| clockless_sine_half | tt_polarity_1 | 964 | 54.5 | 17.7 |
| clockless_sine_half | tt_polarity_-1 | 1057 | 54.5 | 19.4 |
| clockless_sine_half | slow_cold_polarity_1 | 1008 | 54.5 | 18.5 |
| clockless_sine_half | slow_cold_polarity_-1 | 1085 | 54.5 | 19.9 |
| clockless_sine_half | fast_hot_polarity_1 | 985 | 54.5 | 18.1 |
| clockless_sine_half | fast_hot_polarity_-1 | 835 | 54.5 | 15.3 |
| clockless_sine_half | fast_hot_sample_1 | 812 | 54.5 | 14.9 |
| clockless_sine_half | fast_hot_sample_2 | 799 | 54.5 | 14.7 |
| clockless_sine_half | fast_hot_sample_3 | 771 | 54.5 | 14.1 |
| clockless_sine_half | fast_hot_sample_4 | 766 | 54.5 | 14.1 |
| clockless_sine_half | tt_frequency_20000.0_polarity_1 | 669 | 29.5 | 22.7 |
| clockless_sine_half | tt_frequency_20000.0_polarity_-1 | 695 | 29.5 | 23.6 |
| clockless_sine_half | slow_cold_frequency_20000.0_polarity_1 | 684 | 29.5 | 23.2 |
| clockless_sine_half | slow_cold_frequency_20000.0_polarity_-1 | 704 | 29.5 | 23.8 |
| clockless_sine_half | fast_hot_frequency_20000.0_polarity_1 | 620 | 29.5 | 21.0 |
| clockless_sine_half | fast_hot_frequency_20000.0_polarity_-1 | 685 | 29.5 | 23.2 |
| clockless_sine_stretch | tt_frequency_40000.0_polarity_1 | 730 | 17.0 | 42.9 |
| clockless_sine_stretch | tt_frequency_40000.0_polarity_-1 | 767 | 17.0 | 45.1 |
| clockless_sine_stretch | slow_cold_frequency_40000.0_polarity_1 | 756 | 17.0 | 44.5 |
| clockless_sine_stretch | slow_cold_frequency_40000.0_polarity_-1 | 776 | 17.0 | 45.6 |
| clockless_sine_stretch | fast_hot_frequency_40000.0_polarity_1 | 715 | 17.0 | 42.1 |
| clockless_sine_stretch | fast_hot_frequency_40000.0_polarity_-1 | 743 | 17.0 | 43.7 |
| clockless_wake | tt | 250 | 14.5 | 17.2 |
| clockless_wake | slow_cold | 257 | 14.5 | 17.8 |
| clockless_wake | fast_hot | 243 | 14.5 | 16.7 |
| clockless_park | tt_park_0.09 | 242 | 10.5 | 23.1 |
| clockless_park | tt_park_0.51 | 224 | 10.5 | 21.3 |
| clockless_park | slow_cold_park_0.09 | 238 | 10.5 | 22.7 |
| clockless_park | slow_cold_park_0.51 | 224 | 10.5 | 21.3 |
| clockless_park | fast_hot_park_0.09 | 216 | 10.5 | 20.6 |
| clockless_park | fast_hot_park_0.51 | 202 | 10.5 | 19.3 |
| clockless_slowhost | tt | 316 | 19.5 | 16.2 |
| clockless_slowhost | slow_cold | 320 | 19.5 | 16.4 |
| clockless_slowhost | fast_hot | 294 | 19.5 | 15.1 |
| clockless_latency | tt_t_quiet_0 | 109 | 7.5 | 14.5 |
| clockless_latency | tt_t_quiet_2.1e-05 | 117 | 28.5 | 4.1 |
| clockless_latency | slow_cold_t_quiet_0 | 115 | 7.5 | 15.4 |
| clockless_latency | slow_cold_t_quiet_2.1e-05 | 133 | 28.5 | 4.7 |
| clockless_latency | fast_hot_t_quiet_0 | 112 | 7.5 | 15.0 |
| clockless_latency | fast_hot_t_quiet_2.1e-05 | 125 | 28.5 | 4.4 |
| clockless_ripple | tt | 461 | 24.5 | 18.8 |
| clockless_ripple | slow_cold | 485 | 24.5 | 19.8 |
| clockless_ripple | fast_hot | 415 | 24.5 | 16.9 |
| clockless_powerdown | tt | 399 | 33.5 | 11.9 |
| clockless_powerdown | slow_cold | 409 | 33.5 | 12.2 |
| clockless_powerdown | fast_hot | 403 | 33.5 | 12.0 |
| clockless_power | tt | 1698 | 104.5 | 16.3 |
