# Threshold mismatch sweep

Written by `make mismatch` (onelac/sweep.py) from commit dbb5c96 with uncommitted changes on 2026-12-22.

Each sample is one fixed-seed mismatch draw of the whole analog core (extracted window, schematic string, trees, bias and level shifter) on the slow ramp with the selects stepped by the testbench. The figure of a sample is its worst threshold error of the 62 against ideal.

| Corner | Samples | Runs failed | Worst (mV) | Mean (mV) | Sigma (mV) | Limit (mV) | Samples over |
|---|---|---|---|---|---|---|---|
| tt | 64 | 0 | 2.006 | 1.209 | 0.337 | 6.25 | 0 |
| slow_cold | 16 | 0 | 1.938 | 1.298 | 0.394 | 6.25 | 0 |
| fast_hot | 16 | 0 | 2.490 | 1.749 | 0.408 | 6.25 | 0 |

No run failed.

The mean, sigma and worst of each threshold are in results/mismatch_thresholds.csv.
