# Input kickback at a select edge

Written by `make kickback` (onelac/datasheet.py) from commit 5857ded on 2026-12-22.

Each row is one run of sine_half by `signoff sim sweeps/datasheet.toml sine_half --corner tt,slow_cold,fast_hot --samples 0 --at polarity=1,-1 -j 2`. The runs simulate the extracted window core (onelac_window, capacitance only) with the string, the trees, the bias and the level shifter as schematics.

The source drives vin through 1 kOhm. At each select edge of the tracking loop (sel_hi0 crossing vddd/2 at the logic's output) the kick is vin - src less its value 5 ns before the edge. The table gives its peak each way over the edges of a half period, with the step of k at which it occurred, and the longest time from an edge until the kick stays within 0.5 mV. A kick is followed until the next select edge or the next comparator decision after the 250 ns of blanking, because a decision kicks the input too.

| Corner | Half | Edges | Largest negative (mV) | At k | Largest positive (mV) | At k | Longest settling to 0.5 mV (ns) | At k |
|---|---|---|---|---|---|---|---|---|
| tt | lower | 30 | -21.0 | 8 to 7 | +5.3 | 2 to 3 | 11.5 | 10 to 11 |
| tt | upper | 31 | -19.9 | 17 to 16 | +3.3 | 17 to 16 | 12.3 | 17 to 16 |
| slow_cold | lower | 30 | -14.7 | 8 to 7 | +4.0 | 2 to 3 | 13.4 | 13 to 14 |
| slow_cold | upper | 31 | -15.0 | 17 to 16 | +2.4 | 17 to 16 | 13.6 | 15 to 16 |
| fast_hot | lower | 30 | -24.0 | 8 to 7 | +5.6 | 5 to 4 | 12.1 | 14 to 15 |
| fast_hot | upper | 31 | -21.9 | 17 to 16 | +4.2 | 30 to 31 | 12.4 | 17 to 16 |
