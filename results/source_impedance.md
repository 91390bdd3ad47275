# Highest source impedance

Written by `make source` (onelac/datasheet.py) from commit 5a6f594 on 2026-12-22.

The runs are sine_half with its source resistance swept, by `signoff sim sweeps/datasheet.toml sine_half --corner slow_cold,fast_hot --samples 0 --at polarity=1,-1 --at rsource=1k,3k,10k,30k,100k,300k,1meg -j 2`, and then twice more between the last pass and the first failure of each corner and half. The runs simulate the extracted window core (onelac_window, capacitance only) with the string, the trees, the bias and the level shifter as schematics. A run passes when it has no missed and no extra event.

| Corner | Half | Highest passing source | Lowest failing source |
|---|---|---|---|
| slow_cold | lower | 210 kOhm | 459 kOhm |
| slow_cold | upper | 210 kOhm | 459 kOhm |
| fast_hot | lower | 585 kOhm | 669 kOhm |
| fast_hot | upper | 266 kOhm | 300 kOhm |

Every run below 300 kOhm that ran passed. The lowest failing source is 300 kOhm, at fast_hot in the upper half.
A dash means that no run passed, or none failed, in the range tried.

These runs gave no figures and count neither way:

- slow_cold_polarity_-1.0_rsource_100k: doAnalyses: TRAN:  Timestep too small; time = 3.84443e-06, timestep = 1.25e-20: cause unrecorded.
- slow_cold_polarity_-1.0_rsource_300k: doAnalyses: TRAN:  Timestep too small; time = 3.85376e-06, timestep = 1.25e-20: cause unrecorded.
- slow_cold_polarity_-1.0_rsource_311k: doAnalyses: TRAN:  Timestep too small; time = 3.85779e-06, timestep = 1.25e-20: cause unrecorded.
- slow_cold_polarity_1.0_rsource_100k: doAnalyses: TRAN:  Timestep too small; time = 3.84443e-06, timestep = 1.25e-20: cause unrecorded.
- slow_cold_polarity_1.0_rsource_300k: doAnalyses: TRAN:  Timestep too small; time = 3.85376e-06, timestep = 1.25e-20: cause unrecorded.
- slow_cold_polarity_1.0_rsource_311k: doAnalyses: TRAN:  Timestep too small; time = 3.85779e-06, timestep = 1.25e-20: cause unrecorded.

The kick columns are measured as in results/kickback.md, but the settling is to 1 mV. From about 100 kOhm up, vin does not come back within 1 mV of its value before the edge until the next comparator decision or select edge, so only a lower bound is given.

| Corner | Half | Source | Missed | Extra | Result | Largest negative kick (mV) | Largest positive kick (mV) | Longest settling to 1 mV (ns) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | lower | 1 kOhm | 0 | 0 | pass | -14.7 | +4.0 | 9.8 |
| slow_cold | lower | 3 kOhm | 0 | 0 | pass | -30.4 | +8.6 | 15.5 |
| slow_cold | lower | 10 kOhm | 0 | 0 | pass | -51.6 | +17.7 | 44.3 |
| slow_cold | lower | 30 kOhm | 0 | 0 | pass | -66.5 | +21.4 | 192.9 |
| slow_cold | lower | 96.5 kOhm | 0 | 0 | pass | -73.7 | +22.5 | 420.9 |
| slow_cold | lower | 100 kOhm | - | - | failed to run | - | - | - |
| slow_cold | lower | 210 kOhm | 0 | 0 | pass | -78.7 | +22.9 | over 1463 (next decision or edge) |
| slow_cold | lower | 300 kOhm | - | - | failed to run | - | - | - |
| slow_cold | lower | 311 kOhm | - | - | failed to run | - | - | - |
| slow_cold | lower | 459 kOhm | 0 | 1 | FAIL | -80.8 | +22.8 | over 1997 (next decision or edge) |
| slow_cold | lower | 1 MOhm | 0 | 2 | FAIL | -82.3 | +23.0 | over 1998 (next decision or edge) |
| slow_cold | upper | 1 kOhm | 0 | 0 | pass | -15.0 | +2.4 | 10.2 |
| slow_cold | upper | 3 kOhm | 0 | 0 | pass | -28.7 | +6.2 | 13.6 |
| slow_cold | upper | 10 kOhm | 0 | 0 | pass | -46.4 | +15.2 | 46.5 |
| slow_cold | upper | 30 kOhm | 0 | 0 | pass | -61.1 | +19.6 | 207.0 |
| slow_cold | upper | 96.5 kOhm | 0 | 0 | pass | -71.6 | +23.6 | over 931 (next decision or edge) |
| slow_cold | upper | 100 kOhm | - | - | failed to run | - | - | - |
| slow_cold | upper | 210 kOhm | 0 | 0 | pass | -77.4 | +24.6 | over 1783 (next decision or edge) |
| slow_cold | upper | 300 kOhm | - | - | failed to run | - | - | - |
| slow_cold | upper | 311 kOhm | - | - | failed to run | - | - | - |
| slow_cold | upper | 459 kOhm | 1 | 1 | FAIL | -82.5 | +25.1 | over 1999 (next decision or edge) |
| slow_cold | upper | 1 MOhm | 1 | 0 | FAIL | -82.0 | +24.8 | over 1997 (next decision or edge) |
| fast_hot | lower | 1 kOhm | 0 | 0 | pass | -24.0 | +5.6 | 10.1 |
| fast_hot | lower | 3 kOhm | 0 | 0 | pass | -49.4 | +13.8 | 13.9 |
| fast_hot | lower | 10 kOhm | 0 | 0 | pass | -78.6 | +25.0 | 47.5 |
| fast_hot | lower | 30 kOhm | 0 | 0 | pass | -95.7 | +30.4 | 131.0 |
| fast_hot | lower | 100 kOhm | 0 | 0 | pass | -106.0 | +30.0 | over 645 (next decision or edge) |
| fast_hot | lower | 300 kOhm | 0 | 0 | pass | -114.4 | +29.1 | over 1717 (next decision or edge) |
| fast_hot | lower | 448 kOhm | 0 | 0 | pass | -115.1 | +28.8 | over 1705 (next decision or edge) |
| fast_hot | lower | 512 kOhm | 0 | 0 | pass | -115.3 | +28.8 | over 1997 (next decision or edge) |
| fast_hot | lower | 585 kOhm | 0 | 0 | pass | -114.3 | +28.7 | over 1997 (next decision or edge) |
| fast_hot | lower | 669 kOhm | 0 | 1 | FAIL | -119.1 | +28.6 | over 1999 (next decision or edge) |
| fast_hot | lower | 1 MOhm | 0 | 1 | FAIL | -119.8 | +28.5 | over 1999 (next decision or edge) |
| fast_hot | upper | 1 kOhm | 0 | 0 | pass | -21.9 | +4.2 | 10.1 |
| fast_hot | upper | 3 kOhm | 0 | 0 | pass | -47.1 | +11.2 | 13.8 |
| fast_hot | upper | 10 kOhm | 0 | 0 | pass | -77.3 | +21.5 | 51.7 |
| fast_hot | upper | 30 kOhm | 0 | 0 | pass | -98.4 | +29.6 | 145.0 |
| fast_hot | upper | 100 kOhm | 0 | 0 | pass | -109.4 | +32.6 | over 1055 (next decision or edge) |
| fast_hot | upper | 144 kOhm | 0 | 0 | pass | -112.1 | +32.9 | over 1050 (next decision or edge) |
| fast_hot | upper | 208 kOhm | 0 | 0 | pass | -115.0 | +33.0 | over 1151 (next decision or edge) |
| fast_hot | upper | 235 kOhm | 0 | 0 | pass | -117.1 | +32.9 | over 1168 (next decision or edge) |
| fast_hot | upper | 266 kOhm | 0 | 0 | pass | -117.5 | +32.9 | over 1324 (next decision or edge) |
| fast_hot | upper | 300 kOhm | 0 | 1 | FAIL | -117.4 | +32.8 | over 1412 (next decision or edge) |
| fast_hot | upper | 1 MOhm | 1 | 0 | FAIL | -119.8 | +33.1 | over 1997 (next decision or edge) |
