# Comparator noise

Written by `make noise` (onelac/datasheet.py) from commit 5857ded on 2026-12-22.

Each corner is one run of benches/noise.sp by `signoff sim sweeps/datasheet.toml noise --corner tt,slow_cold,fast_hot --samples 0 -j 2`. The runs simulate the extracted window core (onelac_window, capacitance only) with the string, the trees, the bias and the level shifter as schematics.

Both trees hold the mid-scale window (k = 16), so the upper comparator compares with T(17) and the lower one with T(15), and the input comes through 1 kOhm. The input is set to each comparator's trip point, where its second stage crosses vdda/2, and .noise gives the noise at that stage's output referred to the input source. Each comparator's band runs from 1 Hz to 1/(2 td), where td is its delay on a 12.57 mV/us ramp in the same run, and the noise of the 1 kOhm source, the string, the tree and the bias is included.

| Corner | Comparator | Delay (ns) | Band (MHz) | Input noise (uV rms) | First stage alone (uV rms) | Trip against its tap (mV) | False events per second, 1 LSB away | Same, half an LSB away |
|---|---|---|---|---|---|---|---|---|
| tt | upper | 153.1 | 3.27 | 93.9 | 93.3 | -0.119 | 1e-3843 | 1e-958 |
| tt | lower | 112.6 | 4.44 | 172.7 | 176.0 | +0.120 | 1e-1133 | 1e-280 |
| slow_cold | upper | 181.7 | 2.75 | 84.6 | 82.0 | -0.081 | 1e-4739 | 1e-1182 |
| slow_cold | lower | 133.6 | 3.74 | 164.7 | 161.0 | +0.083 | 1e-1247 | 1e-308 |
| fast_hot | upper | 123.5 | 4.05 | 116.8 | 117.5 | -0.250 | 1e-2482 | 1e-617 |
| fast_hot | lower | 99.9 | 5.01 | 236.1 | 246.8 | +0.256 | 1e-605 | 1e-148 |

The chance of a false event is an estimate, because ngspice has no transient noise. The noise is taken as Gaussian, and the comparator as taking 2 x band = 1/td independent looks a second, each of which crosses the threshold with the tail probability Q(d / sigma) for an input d away from it. Noise below 1 Hz acts as a slow offset and is left out. An event that fires while the input is within half an LSB of a threshold is accepted as that crossing, so half an LSB is the worst distance at which a false event can count. At figures of 1e-100 and below, noise alone does not cause a false event in practice.

The rppd resistors make noise in .noise (the r3_cmc model). The run checks this at the upper threshold node, whose noise density at 100 kHz equals the thermal noise of the resistance below. The tap alone is about 50 kOhm of string, so a figure near the switch resistance of the tree alone would mean silent resistors.

| Corner | Upper threshold node, noise resistance (kOhm) |
|---|---|
| tt | 62.7 |
| slow_cold | 70.3 |
| fast_hot | 60.1 |
