# Clockless variant, the control as transistors against the mixed level

Written by `make clockless: its transistor runs from a copy of the working tree before commit 4b60964 with the same stimuli and netlists, the mixed-level runs from make clockless-sweep at commit 105cc48, the control alone from make clockless-levels at commit a45ccb5` (onelac/records/clockless_levels.py) from commit 8cfaddc with uncommitted changes on 2026-12-23.

Each run with the control as the kit's transistor cells (sweeps/clockless.toml, 1 ns steps, reltol 1e-4, abstol 1e-13, chgtol 1e-16) beside the run of the same stimulus with the control as its annotated netlist in Icarus (sweeps/clockless_mixed.toml), the window core extracted and the other cells schematic in both. Same events means the same delivered events (level, direction and lost flag) in the same order. CPU seconds are ngspice's analysis time on one core with other runs sharing the machine; '(files)' marks a deck that printed none, timed by its run's files.

## Whole circuit, transistors against the mixed level

| Bench | Corner | Events, transistors | Same events | Figure | Transistors | Mixed | CPU s, transistors | CPU s, mixed | Simulated us |
|---|---|---|---|---|---|---|---|---|---|
| clockless_latency_cells | tt | 3 | yes | latency_ns | 154.001 | 154.154 | 1340 | 109 | 7.5 |
| | | | | loop_cycle_ns | 244.938 | 244.886 | | | |
| clockless_latency_cells | slow_cold | 3 | yes | latency_ns | 178.457 | 179.068 | 1342 | 115 | 7.5 |
| | | | | loop_cycle_ns | 299.853 | 299.996 | | | |
| clockless_latency_cells | fast_hot | 3 | yes | latency_ns | 179.586 | 179.319 | 1299 | 112 | 7.5 |
| | | | | loop_cycle_ns | 188.254 | 187.779 | | | |
| clockless_wake_cells | tt | 5 | yes | first_event_us | 5.15471 | 5.15456 | 2600 (files) | 250 | 14.5 |
| | | | | armed_us | 3.17204 | 3.21439 | | | |
| clockless_wake_cells | slow_cold | 5 | yes | first_event_us | 5.19297 | 5.19318 | 2913 (files) | 257 | 14.5 |
| | | | | armed_us | 3.79907 | 3.82765 | | | |
| clockless_wake_cells | fast_hot | 5 | yes | first_event_us | 5.05528 | 5.05437 | 2565 (files) | 243 | 14.5 |
| | | | | armed_us | 2.47247 | 2.46601 | | | |
| clockless_slowhost_cells | tt | 5 | yes | delivered_events | 5 | 5 | 3040 (files) | 316 | 19.5 |
| | | | | gaps | 4 | 4 | | | |
| clockless_quiet_cells | tt | 3 | yes | quiet_edges | 0 | 0 | 1659 | 117 | 28.5 |
| | | | | quiet_vddd_na | 144.888 | 14.9273 | | | |

## Control's vddd current with the input parked

At tt (27 C, 1.2 V), parked 20 us after armed: vddd 144.89 nA with the control as transistors, 14.93 nA at the mixed level (the latch, the mutexes and the delays' logic alone), so the control draws 129.96 nA.

The kit's Liberty leakage of the control's cells, summed over every instance (the slow Liberty is characterised at 125 C and the fast at -40 C, so neither bounds the leakage at fast_hot):

| Liberty | Leakage | Current at its voltage |
|---|---|---|
| sg13g2_stdcell_typ_1p20V_25C.lib | 26.9 nW | 22.4 nA |
| sg13g2_stdcell_slow_1p08V_125C.lib | 121.9 nW | 112.9 nA |
| sg13g2_stdcell_fast_1p32V_m40C.lib | 60.0 nW | 45.5 nA |

## Control's vddd energy per event, latency ramp

| Corner | Events | Control's quiet current | Energy per event |
|---|---|---|---|
| tt | 3 | 131.40 nA | 1.87 pJ |
| slow_cold | 3 | 99.35 nA | 1.44 pJ |
| fast_hot | 3 | 1984.51 nA | 2.53 pJ |

## Control alone, transistor cells against the annotated netlist (signoff/hctrl.toml, control)

Each corner is one Liberty's own process, supply and temperature. The error is the largest of every interval, edge by edge, between the two copies; each must agree within 10 %.

| Corner | Worst interval error | Intervals | Events | Timing faults | Steps back | Late inputs | CPU s |
|---|---|---|---|---|---|---|---|
| typ | 3.5 % | 16 | 3 | 0 | 53 | 0 | 841 |
| slow | 3.0 % | 16 | 3 | 0 | 107 | 0 | 818 |
| fast | 3.9 % | 16 | 3 | 0 | 54 | 0 | 839 |

Every comparison ran, and each pair delivered the same events in the same order.
