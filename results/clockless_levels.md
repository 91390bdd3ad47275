# Clockless control at the mixed level

Written by `signoff sim sweeps/clockless_mixed.toml clockless_latency --corner tt,slow_cold,fast_hot --samples 0 -j 3; signoff sim signoff/hctrl.toml control --corner typ,slow,fast --samples 0 -j 3` (onelac/levels.py) from commit a45ccb5 with uncommitted changes on 2026-12-23.

Mixed level: the control as its synthesised netlist in Icarus with the delays of the corner's Liberty (typical at tt, slow at slow_cold, fast at fast_hot), everything else transistors. The figures are the benches' posts run on each run's folder; steps back are the co-simulation's rejected time points, and late inputs the control's input edges inside one.

## Latency ramp, whole circuit (sweeps/clockless_mixed.toml, clockless_latency)

| Corner | Latency | Loop cycle | Missed, extra | Timing faults | Steps back | Late inputs | CPU s | Simulated us | CPU s per us |
|---|---|---|---|---|---|---|---|---|---|
| tt | 154.2 ns | 244.8 ns | 0, 0 | 0 | 98 | 0 | 306 | 7.50 | 40.9 |
| slow_cold | 179.1 ns | 300.1 ns | 0, 0 | 0 | 155 | 0 | 311 | 7.50 | 41.4 |
| fast_hot | 179.3 ns | 187.8 ns | 0, 0 | 0 | 78 | 0 | 289 | 7.50 | 38.5 |

## Control alone, transistor cells against the annotated netlist (signoff/hctrl.toml, control)

Each corner is one Liberty's own process, supply and temperature. The error is the largest of every interval, edge by edge, between the two copies.

| Corner | Worst interval error | Intervals | Events | Timing faults | Steps back | Late inputs | CPU s |
|---|---|---|---|---|---|---|---|
| typ | 3.5 % | 16 | 3 | 0 | 53 | 0 | 841 |
| slow | 3.0 % | 16 | 3 | 0 | 107 | 0 | 818 |
| fast | 3.9 % | 16 | 3 | 0 | 54 | 0 | 839 |

Every row of both benches is met at every corner it names.
