# ONELAC

ONELAC is a 5-bit level-crossing ADC hard macro in IHP SG13G2. It reports an event, with its level, direction and a 16-bit time stamp, each time its input crosses one of 32 levels between 0.1 V and 0.5 V (12.5 mV LSB). Between crossings nothing downstream switches, so an accelerator's event cores can sleep while the sensor is quiet. The macro runs from a 1.2 V analog supply (1.14 to 1.26 V) and an 8 MHz timer clock, over 0 to 100 C.

```
 vin ──────────────┬──────────────────────────┐
                   │                          │
 vrefh ──────────┐ │  ┌────────────┐  vth_hi  │  ┌───────────────────┐  up   ┌──────────────┐
                 ├─┼──│ tree (hi)  │──────────┴──│                   │──────▶│              │──▶ event
   rppd string   │ │  └────────────┘             │  window           │       │  control     │    level, dir
   32 segments   │ │  ┌────────────┐  vth_lo     │  two comparators  │  dn   │  (SV, 8 MHz) │──▶ time stamp
                 ├─┴──│ tree (lo)  │─────────────│  + bias mirror    │──────▶│              │
 vrefl ─[switch]─┘    └────────────┘             └───────────────────┘       └──────────────┘
                          ▲ sel_lo, sel_hi                ▲ ibias              │ pd_ana
                          └───────────────────────────────┼────────────────────┤
                                                  ┌───────────────┐    ┌───────────────┐
                                                  │ beta-mult bias│    │ level shifter │
                                                  └───────────────┘    └───────────────┘
```

The converter is a tracking loop. The string gives taps T(j) = 0.1 V + j x 12.5 mV. The level register k holds the last level crossed, and the two trees select T(k+1) for the upper comparator and T(k-1) for the lower one, so the input sits inside a two-LSB window. When the input leaves the window, the logic steps k by one, emits the event and moves the window. The one-LSB step is the only hysteresis. Both comparators are continuous-time, so a crossing is seen when it happens and its time is quantised only by the timer. A full-scale sine whose peaks sit mid-step between levels kmin and kmax gives exactly 2(kmax - kmin) events a period, 62 for the full-scale test sine.

## Results

The figures below were taken from the CI run of commit 38159e9 on 2026-12-22: `.ci/run` in a fresh clone with an empty HOME and a copy of the shared documents beside it, which calls `make test` and so `signoff run` on every configuration in signoff/. In the CI run of commit 84e8e52 (2026-12-23), signoff/clockless.toml, signoff/onelac.toml and signoff/window.toml ended in SIGNOFF PASS and signoff/hctrl.toml in SIGNOFF OPEN, its two rows voided by signoff as signoff/pending argues and met when onelac/posts/standin.py judged them from the same runs. signoff/pending lists those two rows and parts not built yet (the clockless rows run outside CI or without a bench, the second channel and the rest of the layout). Every whole-circuit, window, select and model testbench simulates the extracted window core (capacitance only), with the string, the trees, the bias and the level shifter as schematics with estimated wire loads. The tree and taps testbenches are all schematic, the model rows compare the event model with those transistors, and the logic and flow rows judge the RTL and the routed standard cells. Each result is the worst over the corners (and mismatch samples) that the row runs at, and the margin is its distance to the limit. signoff's own tables label every row "schematic", but each run's cells.spice holds the extracted window core.

| Row | Limit | Result | Margin | Worst at | Testbench |
|---|---|---|---|---|---|
| Missed events, half period of the full-scale 10 kHz sine about the upper peak (sine_missed) | at most 0 events | 0 | 0 | every corner | sine_half |
| Extra events, the same (sine_extra) | at most 0 events | 0 | 0 | every corner | sine_half |
| Missed events, one whole period through both clamps (period_missed) | at most 0 events | 0 | 0 | tt | sine_full |
| Extra events, the same (period_extra) | at most 0 events | 0 | 0 | tt | sine_full |
| Worst of the 62 thresholds against ideal, slow ramp, untrimmed, 16 mismatch samples (threshold) | at most 6.25 mV | 1.927 mV | 4.323 mV | tt, sample 7 | ramp |
| Extra events under 50 mVpp at 1 MHz and 20 mVpp at 25 MHz on vdda (ripple_extra) | at most 0 events | 0 | 0 | every corner | ripple |
| Power-down release to the first correct event (wake) | at most 10 us | 7.448 us | 2.552 us | slow_cold | wake |
| Bias start-up from zero to within 2%, loaded by the window (bias_startup) | at most 2 us | 0.1516 us | 1.848 us | slow_cold | bias_startup |
| Active power, vdda plus vrefh, one period of the sine (power) | at most 60 uW | 24.04 uW | 35.96 uW | tt | sine_full |
| Active power, stretch (power_low) | at most 30 uW | 24.04 uW | 5.959 uW | tt | sine_full |
| Power-down current of vdda, vrefh and vrefl after a run, 1.26 V, 100 C (powerdown) | at most 0.5 uA | 0.1053 uA | 0.3947 uA | fast_hot | powerdown |
| Event count, model against transistors, 50 us two-tone input (model_count) | at most 1 events | 0 | 1 | every corner | model |
| Worst time-stamp difference, the same (model_time) | at most 2 timer periods | 1 | 1 | slow_cold | model |
| Reconstructed SNDR of a 1 kHz full-scale sine, model, stretch (model_sndr) | at least 40 dB | 52.31 dB | 12.31 dB | fast_hot | model |
| Failures of the logic testbench against the model (logic_bench) | at most 0 failures | 0 | 0 | tt | logic |
| Outputs unknown after reset, Icarus (logic_reset) | at most 0 outputs | 0 | 0 | tt | logic |
| DRC, antenna and unrouted nets of the routed logic (flow_violations) | at most 0 violations | 0 | 0 | tt | flow |
| Worst setup or hold slack at 8 MHz, slow corner, 5% derate (flow_slack_slow) | at least 0 ns | 0.3518 ns | 0.3518 ns | tt | flow |
| Worst setup or hold slack at 8 MHz, fast corner, 5% derate (flow_slack_fast) | at least 0 ns | 0.1179 ns | 0.1179 ns | tt | flow |
| Missed events, half period about the lower peak (sine_low_missed) | at most 0 events | 0 | 0 | slow_cold, fast_hot | sine_half |
| Extra events, the same (sine_low_extra) | at most 0 events | 0 | 0 | slow_cold, fast_hot | sine_half |
| Missed events, sine_half, 4 mismatch samples (sine_missed_mismatch) | at most 0 events | 0 | 0 | tt, every sample | sine_half |
| Extra events, the same (sine_extra_mismatch) | at most 0 events | 0 | 0 | tt, every sample | sine_half |
| Missed events under supply ripple (ripple_missed) | at most 0 events | 0 | 0 | every corner | ripple |
| Illegal loads and false events at wake (wake_wrong) | at most 0 events | 0 | 0 | every corner | wake |
| Extra events, 1 MHz ripple walked across the clock period (ripple_sweep_extra) | at most 0 events | 0 | 0 | every corner | ripple |
| Missed events, the same (ripple_sweep_missed) | at most 0 events | 0 | 0 | every corner | ripple |
| Power-down current after a run, vddd at 1.08 V (powerdown_low_vddd) | at most 0.5 uA | 0.1017 uA | 0.3983 uA | fast_hot | powerdown |
| Power-down current from a cold start (powerdown_cold) | at most 0.5 uA | 0.09604 uA | 0.404 uA | fast_hot | powerdown |
| Power-down current from a cold start, vddd at 1.08 V (powerdown_cold_low_vddd) | at most 0.5 uA | 0.09624 uA | 0.4038 uA | fast_hot | powerdown |
| Tree settling to 0.5 mV, select 15 to 16, schematic (tree_settle) | at most 150 ns | 83.84 ns | 66.16 ns | slow_cold | tree |
| Tree settling to 0.5 mV, select 16 to 15, schematic (tree_settle_down) | at most 150 ns | 93.61 ns | 56.39 ns | slow_cold | tree |
| Upper comparator delay at 12.57 mV/us (window_delay_up) | at most 200 ns | 167.8 ns | 32.21 ns | slow_cold | window |
| Lower comparator delay at 12.57 mV/us (window_delay_dn) | at most 200 ns | 123.5 ns | 76.48 ns | slow_cold | window |
| Lower comparator delay through 0.1 V (window_delay_bottom) | at most 200 ns | 114.9 ns | 85.13 ns | slow_cold | window |
| Upper comparator delay through 0.5 V (window_delay_top) | at most 200 ns | 171.2 ns | 28.76 ns | slow_cold | window |
| Comparator recovery after a one-LSB window step (window_recovery) | at most 160 ns | 128.7 ns | 31.34 ns | slow_cold | window |
| Tree output against the tap its code selects, every code of both trees, DC, schematic (tree_select_error) | at most 0.5 mV | 0.05305 mV | 0.4469 mV | fast_hot | taps |
| Select edge to both comparator outputs correct, nine one-level steps (select_settle) | at most 200 ns | 159.9 ns | 40.13 ns | slow_cold | select |
| Select steps with a wrong output or a failed measure (select_errors) | at most 0 cases | 0 | 0 | every corner | select |
| Upper comparator delay, window core alone (window.toml delay_up) | at most 200 ns | 167.8 ns | 32.21 ns | slow_cold | window |

All four planted faults were caught in that run: two taps of the tree in the wrong order (tree_select_error), a bias output mirror at half its ratio (window_delay_up, which also moves the model's comparator delays), two cycles of blanking in the control logic (logic_bench), and a via left out of the window layout (LVS, in signoff/window.toml). The datasheet, doc/datasheet.rst, gives the characteristics at each corner, the timing, the event model and its parameters, and how to use them.

The CI run of commit cdfab57 (`.ci/run` in a clean clone with an empty HOME and a copy of the shared documents beside it) took 973 s of wall time on 8 cores and 105.8 CPU-minutes (104.8 user and 1.0 system, as bash's `time` prints them). That is inside the 20 minutes of wall time but over the 100 CPU-minutes that CI is held to. It ended in SIGNOFF PASS on signoff/clockless.toml, signoff/onelac.toml and signoff/window.toml, and SIGNOFF OPEN on signoff/hctrl.toml with only its pending rows, which onelac/posts/standin.py judged met. The same testbenches took 880 s and 95.8 CPU-minutes in the run of commit 3214072 earlier the same day, 816 s and 90.4 CPU-minutes in that of 6ae8410, and 768 s and 85.1 CPU-minutes in that of f498cc1. Between the last two runs every configuration's time rose by about a tenth, so the rise came from the machine and not from one testbench. Against the CI run of commit 8606f0d (966 s, 101.9 CPU-minutes), the arbitration and the control-alone testbenches are unchanged, and the planted timing fault adds two mixed-level latency ramps at tt of about two CPU-minutes each. The earlier runs of 84e8e52 took 873 s and 92.0 CPU-minutes with the same testbenches as 8606f0d. The CPU time of one set of testbenches therefore spreads by about a quarter from run to run on this machine (85.1 to 105.8 CPU-minutes over the last four runs), and the 100 CPU-minute budget is not held with the present testbenches. No whole-circuit row of the clockless variant fits into it either ("Whole circuit" under "Clockless variant"). `make signoff` runs the configurations in three lanes at once: signoff/hctrl.toml on one core, signoff/onelac.toml on half of them, and the others in turn on the rest. On a machine with 2 cores, where the lanes share both, that is at least 53 minutes of wall time (the CPU time of the run of cdfab57 over two cores), inside CI's 120. The table below gives the time of each testbench in the CI run of commit 6ae8410, taken from the first and last file of each run's folder with the machine fully loaded, so each is somewhat longer than on an idle machine.

| Testbench | Runs | Time of one run | Total |
|---|---|---|---|
| ramp | 16 | 60 s (at most 109 s) | 963 s |
| arbitration (clockless) | 3 | 303 s (at most 315 s) | 910 s |
| control (clockless control alone, both copies, typ) | 1 | 778 s (at most 778 s) | 778 s |
| sine_half | 9 | 78 s (at most 88 s) | 701 s |
| delay (clockless) | 7 | 57 s (at most 104 s) | 401 s |
| ripple | 6 | 60 s (at most 62 s) | 359 s |
| model | 3 | 105 s (at most 106 s) | 314 s |
| sine_full | 1 | 150 s (at most 150 s) | 150 s |
| planted timing fault, clean copy (clockless, make clockless-check) | 1 | 129 s (at most 129 s) | 129 s |
| planted timing fault, patched copy (clockless) | 1 | 126 s (at most 126 s) | 126 s |
| select | 3 | 40 s (at most 56 s) | 121 s |
| flow | 1 | 94 s (at most 94 s) | 94 s |
| latch (clockless) | 3 | 20 s (at most 21 s) | 60 s |
| wake | 3 | 18 s (at most 18 s) | 54 s |
| window (window core alone, window.toml) | 3 | 16 s (at most 17 s) | 48 s |
| powerdown | 2 | 18 s (at most 20 s) | 37 s |
| planted fault bias_mirror_ratio | 1 | 35 s (at most 35 s) | 35 s |
| window | 3 | 11 s (at most 11 s) | 33 s |
| mutex (clockless) | 3 | 10 s (at most 12 s) | 29 s |
| tree | 3 | 9 s (at most 9 s) | 26 s |
| bias_startup | 3 | 5 s (at most 5 s) | 16 s |
| planted fault tree_tap_order | 1 | 12 s (at most 12 s) | 12 s |
| planted fault ctrl_blanking | 1 | 10 s (at most 10 s) | 10 s |
| taps | 3 | 3 s (at most 3 s) | 9 s |
| planted fault delay_cap_third (clockless) | 1 | 5 s (at most 5 s) | 5 s |
| delay_alone (clockless) | 3 | 2 s (at most 2 s) | 5 s |
| logic | 1 | 3 s (at most 3 s) | 3 s |
| planted fault layout_mirror_via (window core alone, window.toml) | 1 | 2 s (at most 2 s) | 2 s |

Eight of the 16 ramp samples of the CI run of commit 38159e9 stopped short once or more and were resumed (six once, one twice, one four times), against seven before the reference capacitors. The capacitors cut each reference's largest excursion at a select edge to 0.59 mV on vrefh and 1.09 mV on vrefl at tt (0.86 and 1.42 mV at fast_hot), from 2.46 and 10.78 mV without them, but they did not cure the stops, so the ramp keeps its resume path and no testbench was given a longer step. Three recorded attempts on the cause are in doc/failures.rst and the design review's finding 17. The ramp's 16 samples at tt took 759.6 CPU-seconds before the capacitors and 885.9 after, in runs made outside CI.

Two sweeps outside CI complete the corners. `make mismatch` (results/mismatch.md, from commit dbb5c96) ran the ramp over 64 samples at tt and 16 at each extreme corner: the worst threshold error was 2.01 mV at tt (mean 1.21 mV, sigma 0.34 mV), 1.94 mV at slow_cold and 2.49 mV at fast_hot, and no run failed. `make crossings` (results/crossings.md, from the same commit) ran each block's shortest testbench and sine_half at three crossings of the corner ranges (slow and cold with the resistors and capacitors fast; fast and hot with both supplies low; fast and hot with the resistors and capacitors slow), and every row was met there.

Three more measurements outside CI give the figures below for the datasheet, on the same netlists. All three ran with the testbenches of commit 5857ded, and their tables are results/noise.md, results/kickback.md and results/source_impedance.md.

| Figure | Result | Worst at |
|---|---|---|
| Input-referred noise of each comparator at mid-scale, 1 Hz to 1/(2 x delay) | 84.6 to 116.8 uV rms upper, 164.7 to 236.1 uV rms lower | fast_hot, lower comparator |
| False events a second from noise alone, input half an LSB from a threshold (estimate) | 1e-148 or less | fast_hot, lower comparator |
| Input kickback at a select edge, 1 kOhm source, selects with 1 ns edges through 2 kOhm | -24.0 mV and +5.6 mV | fast_hot, lower half |
| Time for the kickback to settle within 0.5 mV, 1 kOhm source | 13.6 ns | slow_cold, upper half |
| Source resistance at which sine_half first fails | 300 kOhm (every run below it that ran passed) | fast_hot, upper half |

The kickback exceeds an LSB, but it is over within about 14 ns, far inside the 250 ns that the synchroniser waits after a select edge. With a higher source resistance the kick grows (to about -115 mV at 200 kOhm, fast_hot) and lasts longer, and at 300 kOhm (fast_hot, upper half) the input had not come back when the comparator was sampled, so an extra event followed. At slow_cold the runs at 100, 300 and 311 kOhm stopped with "timestep too small" during the wake sequence and count neither way, so that corner is known to pass at 96.5 and 210 kOhm and to fail at 459 kOhm.

The plot below is from `make demo` at commit bcece7f (sine_full at tt, extracted window core). The reported level follows the source one LSB behind, and it stops at T(31) and T(0) where the clamps hold it.

![Full-scale 10 kHz sine at tt: source and reported level](doc/sine_full.png)

## Layout

The window core (onelac_window, both comparators with their bias mirror) is drawn by layout/onelac_window.tcl, one Magic script on the PDK's device generator, and `make layout` writes build/layout/onelac_window.gds. Each input pair is two rows of ten 4/2 um fingers, A A B B B B A A over B B A A A A B B, with a dummy at each end of a row whose gate is tied to the tail. The mirror loads are two rows of 5/10 um fingers, L K over K L. The upper comparator is the mirror image of the lower one about the bias column. The NMOS sit inside a substrate ring, and each PMOS well (supply, rail, and the two tails) has its own n-well ring.

![Window core layout](doc/window_layout.png)

signoff/window.toml signs the core off alone: DRC in the PDK's KLayout deck, LVS against the schematic netlist, capacitance extraction, and the upper comparator's mid-scale delay on the extracted netlist at the three corners. Its planted fault leaves out the via at the foot of each mirror line, which LVS must catch. signoff/onelac.toml simulates the extracted core (capacitance only) in every whole-circuit testbench, while the string, the trees, the bias and the level shifter stay schematic with their estimated wire loads.

| Figure | Result |
|---|---|
| DRC errors (KLayout deck) | 0 |
| LVS | 36 devices and 9 ports match |
| Area | 3220 um2 (76.4 x 42.1 um) |
| Wiring capacitance that extraction adds | 239 fF |
| Upper comparator delay at tt, extracted (schematic) | 144.7 ns (125.1 ns) |
| Window and bias supply current at tt, extracted (schematic) | 18.30 uA (18.30 uA) |

The table is from the CI run above, but for the schematic figures, which come from `signoff sim signoff/onelac.toml window --corner tt --schematic` outside CI. The wiring adds 20 ns to the upper comparator's delay at tt. In the extracted netlist the wiring capacitance sits evenly on the two comparators: about 36 fF on each mirror node, 10.6 fF on each first-stage output and 8.3 fF on each second-stage output.

The schematic enters each 10/10 um mirror load as two fingers (ng=2), as the layout draws it, because the narrower fingers need 16 mV more gate voltage, which the second stage's replica copies.

## Event model

onelac/lib/model.py predicts the macro's events from its input waveform: the tap voltages, each comparator's static threshold, its delay against the input slope and its recovery, the window core's shift of its thresholds with vdda (the taps' own shift is not included), and a cycle model of the control logic with its synchronisers, blanking, clamps, wake sequence and 8 MHz time stamp. The model testbench (onelac/posts/clocked_model.py) fits it at each corner to its own block runs, benches/taps.sp and benches/model_window.sp, through the same netlists that sign-off simulates, then runs the whole circuit and the model on the 50 us two-tone input and compares their events. The datasheet gives its parameters at each corner and shows how to run it on your own waveform. Its tests (tests/test_model.py) include the known answer of 2(kmax - kmin) events a period for sines between several pairs of levels, which a halved LSB fails, event times that follow the comparator delay exactly, which a doubled delay fails, and rejected parameter files that are missing, cut short or garbled.

## Control logic

The control logic has its own testbench, run by `python3 -m onelac.posts.clocked_logic` as the `logic` testbench of signoff/onelac.toml. It replays each case in tests/cases/logic through onelac_ctrl in Icarus and compares every output on every clock cycle with the event model. A case is a pair of files: `NAME.in` holds the changes of rst_n, pd, up and dn, and `NAME.out` holds the expected outputs, where a cycle without a line repeats the line before it. The cases are written by `python3 -m onelac.writers.clocked_logic_cases tests/cases/logic` and cover the fastest legal slope, both clamps, an input parked beyond either end through the wake, pd asserted in every state and released at ten clock phases, the time-stamp wrap with and without a level event, both comparators high at once, and an input that moves through the whole wake. The testbench also runs an Icarus reset test that releases rst_n with the clock running and counts outputs that are unknown after reset. The planted fault tests/faults/ctrl_blanking.patch cuts the blanking to two cycles, and the testbench must fail on it.

The logic is taken through the stock OpenROAD flow for sg13g2_stdcell at 8 MHz by onelac/posts/clocked_flow.py, the `flow` testbench, with the configuration and constraints in flow/. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, and the script then times the routed layout with its extracted parasitics at each corner alone. The datasheet gives its figures.

## Clockless variant

onelac_clockless (spice/onelac_clockless.spice) is the same analog core with a handshake control in place of the clocked one, so no clock is in the loop. A decision latch takes the first comparator output to rise, the control steps the level register and the trees, and a matched delay on the comparators' own bias line stands in for the blanking. Each event leaves by a four-phase handshake with bundled data, and the host stamps it on ev_req. Between events no node of the control switches.

```
 up ──▶┌──────────────┐ inc ┌──────────────────────┐ sel_hi, sel_lo ──▶ trees, window ──▶ up, dn
       │ onelac_latch │────▶│ onelac_hctrl         │
 dn ──▶│              │ dec │ (kit cells only)     │── ev_req ───────────▶ host
       └──────────────┘────▶│ level register,      │◀─ ev_ack ──────────── host
          ▲ en_up, en_dn    │ output register,     │── ev_level, ev_up, ev_lost, armed ──▶
          └─────────────────│ wake sequence        │
                            │                      │── start ──▶ onelac_delay ── done ──▶
             onelac_mutex ◀▶│ step / quiet watch   │── wake_start ──▶ onelac_delay ── wake_done ──▶
             onelac_mutex ◀▶│ offer / release      │      (both on the window's ibias line)
                            └──────────────────────┘
```

One loop cycle runs as follows. With the enables high, the first of up and dn to rise sets inc or dec. The step request wins its mutex against the quiet watch, start rises, the level register steps k, the selects follow and both enables fall, which clears the latch. When done rises a time D later, start falls, and the enables rise again after a line of four kit delay cells, which gives the delay's capacitor time to discharge. en_dn stays low at k = 0 and en_up at k = 31, as the clocked control ignores dn and up there. A comparator that still sees the input outside the new window sets the latch at once, so a loop that falls behind catches up by itself.

Each armed step is then offered to the output register through the second mutex, against the host's release. If the register is free, the event is loaded and ev_req rises after a kit delay cell. If it is still full, the event is dropped and a sticky flag is set, which is loaded as ev_lost with the next delivered event, so you read it with the event that follows the gap. The output register keeps one parity bit each for loads, releases and acknowledges, so each handshake changes one bit and the flags derived from them cannot glitch.

After pd falls, the wake delay runs four times for the bias to settle while the level is held at 16. The loop then tracks with events off, and armed rises after two quiet watches in a row, each one wake delay with no step. The watch is gated by the same enables, so an input parked beyond either end still arms.

| Port of onelac_clockless | Direction | Meaning |
|---|---|---|
| vin, vrefh, vrefl | in | analog input and references, as in onelac_analog |
| rst_n | in | asynchronous reset, vddd level |
| pd | in | power-down request, vddd level, 1 = off |
| ev_ack | in | host acknowledge |
| ev_req | out | request, rises when the event's fields are valid |
| ev_up, ev_level0..4 | out | direction and level, held from ev_req rising until ev_ack rises |
| ev_lost | out | at least one event was dropped between the last delivered event and this one |
| armed | out | events enabled |
| vdda, vddd, vssa | supply | analog supply, logic supply, ground |

| Cell | View | Contents |
|---|---|---|
| onelac_latch | xschem, cells/ | two set-reset latches behind a mutual exclusion with a metastability filter, each request blocked by the other's held output |
| onelac_mutex | xschem, cells/ | cross-coupled NAND pair with a PMOS metastability filter and two inverters to each grant |
| onelac_delay | xschem, cells/ | 15 x 15 um MIM capacitor charged by a 1:1 copy of the window's current, reset while start is low, into an inverter skewed to trip higher where the current is higher |
| onelac_hctrl | SystemVerilog, rtl/ | handshake control, level and output registers, wake sequence, in kit cells only; each C-element is a majority gate of kit cells with its output fed back |

`make hctrl` synthesises rtl/onelac_hctrl.sv with Yosys to the kit's cells (Liberty at typical) and onelac/writers/clockless_netlist.py writes build/hctrl/onelac_hctrl.spice, with each instance's pins in the order of the kit's SPICE netlist and the supplies appended. The control is 119 cells (build/hctrl/stat.txt), about 1350 transistors, 23 of them flip-flops. The output register, rtl/onelac_hreg.sv, is written in explicit kit cells, because every path into its flip-flops closes through the offer mutex, where no timing tool sees it: the level passes two delay cells before it is offered, grant_offer drives one kit buffer whose output clocks the register, and the release request is withdrawn only through a delay cell after full and the load multiplexers have settled.

### Levels of verification of the clockless control

No testbench uses a zero-delay model of the control. It is simulated at one of two levels.

- Transistor level: the control as the kit's cell netlists (build/hctrl/onelac_hctrl.spice). The block testbenches of signoff/clockless.toml, the cross-check runs of sweeps/clockless.toml (make clockless) and the copy T of the control-alone testbench use it.
- Mixed level: the control as its synthesised netlist in Icarus, co-simulated through d_cosim with one input and one output vector and d_cosim's own output delay of 1 ps; the latch, both mutexes, both delays, the analog core and the host stay transistors (spice/onelac_clockless_mixed.spice). The bridges switch with the edges of a kit cell and add no delay, and the latch's and both mutexes' requests carry the block testbenches' seeded noise. Every whole-circuit row of the variant (sweeps/clockless_mixed.toml, make clockless-sweep), the planted timing fault's check and the copy M of the control-alone testbench use it. The netlist also dumps every one of its nets into onelac_hctrl.vcd in the run's folder, from which the quiet row counts edges on every node of the control.

The mixed level's netlist is written by onelac/writers/clockless_delays.py from the same Yosys run, once for each Liberty corner: every instance carries its rise and fall delays from OpenSTA (flow/hctrl_delays.tcl) with the kit's Liberty and the estimated wire loads of the nets that leave the control (flow/hctrl_loads.tcl; the selects reach both trees), written as inertial delays, and every flip-flop has a monitor of setup, hold, recovery and clock pulse width from the same Liberty (benches/timing_check.v) that raises timing_fault. `make` builds build/hctrl/onelac_hctrl_typ.vvp, _slow.vvp and _fast.vvp, and each testbench picks the one that its corner's liberty parameter names:

| Liberty | File | Stands in for |
|---|---|---|
| typical | sg13g2_stdcell_typ_1p20V_25C.lib | tt (1.2 V, 27 C) |
| slow | sg13g2_stdcell_slow_1p08V_125C.lib | slow_cold (vddd 1.08 V, 0 C) |
| fast | sg13g2_stdcell_fast_1p32V_m40C.lib | fast_hot (vddd 1.32 V, 100 C) |

The kit has no Liberty at 0 C or 100 C, so at the extreme corners the mixed level's control runs at the Liberty's temperature, not the corner's. ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device; the mixed level sets it back to 7, as every transistor testbench runs, which halves the time points of a run. trtol 20, as the clocked macro's benches run, let the solver carry the decision latch's storage node to its other state within one step at slow_cold (doc/failures.rst). tests/test_hdelay.py runs one path of each written netlist in Icarus against OpenSTA's figure, tight enough that the wrong corner's delays or zero delays fail, makes a monitor fire with data inside the setup window and on recovery, and fails a missing or garbled Liberty or delay file.

ngspice runs the co-simulation after each Newton solution and before its truncation check, so when it then rejects the time point, Icarus has already run to it and cannot go back; the shim prints "Error: time reversal" each time, and signoff voids any run with such a line. Each co-simulated testbench's post counts the control's input edges after the release of reset that fall inside such a step back, which Icarus takes late (late_inputs, a row of every mixed-level testbench), and onelac/posts/standin.py judges the mixed-level rows by running each post on the run folders: make signoff for the control-alone rows, make clockless-check for the planted fault and onelac/records/clockless_levels.py for the sweep; signoff/pending holds the control-alone rows with the reason.

The control-alone testbench (benches/control.sp, signoff/hctrl.toml) drives two copies of onelac_hctrl with the same stimulus, each with its own decision latch, both mutexes and two delay stand-ins of about 10 ns (a kit poly resistor and MIM capacitor tripping a kit buffer), a host of kit cells and the estimated loads of its outputs: copy T is the kit's transistor cells and copy M the annotated netlist. After the wake, three steps (up, down and up, the last offer waiting on the release of the event before it) give every interval that onelac/posts/clockless_control.py pairs edge by edge between the copies: comparator output to inc or dec, inc or dec to the first select edge, that edge to grant_offer, the release's grant to the waiting offer's grant, done to the enables, and ev_ack to ev_req falling. Every node of the control must switch the same number of times in both copies from the release of reset, and each interval must agree within 10 %. Each corner is one Liberty's own process, supply and temperature. The typical corner is a row in CI; `make clockless` runs all three into results/clockless.md, from which the figures below are taken (schematic; the runs were made at commit a45ccb5, and no later commit has changed the control, its netlists or this testbench, except that the annotated netlist now also dumps its nets):

| Corner | Worst interval error | Intervals | Timing faults | Late inputs | CPU-seconds |
|---|---|---|---|---|---|
| typ (tt, 1.2 V, 25 C) | 3.5 % | 16 | 0 | 0 | 841 |
| slow (ss, 1.08 V, 125 C) | 3.0 % | 16 | 0 | 0 | 818 |
| fast (ff, 1.32 V, -40 C) | 3.9 % | 16 | 0 | 0 | 839 |

Each input of the mixed-level control is loaded with the typical Liberty capacitance of the cell pins on its net (grant_step 14.4 fF, rst_n 66.5 fF); before those loads the waiting offer's select-to-grant interval differed by 7.8 % at typ, and 3.5 % with them.

The arbitration testbench (benches/arbitration.sp, in signoff/clockless.toml at every corner) is the offer mutex with the output register as kit transistor cells, a level register of kit flip-flops in front of it and a host. Each case starts from its own reset, fills the register, then races the host's acknowledge of that event against the next step's offer at the mutex, and offers one more step. The acknowledge is placed so that the offset at the mutex steps 3.5 ps over six cases across the span where the mutex decides (each corner places the span's start, arb_lowest in signoff/clockless.toml), after a first case at the middle offset, and each request's arrival is timed at 30 % of the supply, below its NAND input's switching point. Every case must load the raced level, or drop it with ev_lost on the next event, and no flip-flop clocked by a grant may see its data inside the Liberty's setup or hold window (onelac/posts/clockless_arbitration.py, on the transistor waveforms, with the Liberty of the corner's process). In the runs of `signoff sim signoff/clockless.toml arbitration --corner tt,slow_cold,fast_hot --samples 0` at this commit (schematic, 7 cases each, about 335 CPU-seconds each):

| Corner | Offsets swept | Last load, first drop | Longest step | Wrong cases | Least setup, hold margin | Level and full ahead of grant_offer |
|---|---|---|---|---|---|---|
| tt | -28.2 to -12.0 ps | -22.4 and -20.6 ps | 3.98 ps | 0 | 347 and 250 ps | 764 and 548 ps |
| slow_cold | -50.2 to -30.8 ps | -41.7 and -41.3 ps | 4.50 ps | 0 | 428 and 397 ps | 1032 and 802 ps |
| fast_hot | -18.7 to -2.3 ps | -11.9 and -11.1 ps | 3.90 ps | 0 | 310 and 172 ps | 673 and 437 ps |

The gap row allows 0.5 ps beyond 5 ps for the solver's timing of the edges. A negative offset is a release that reaches 30 % of the supply first; the mutex decides between 11 and 42 ps from equal arrival at that level.

The whole-circuit cross-check of the two levels, with the control as transistors, is under "Whole circuit" below.

### Results of the clockless variant

The block rows below are from `signoff run signoff/clockless.toml --only spec` at commit c9d6d39, every row at the three corners of the locked limits, and the CI run of commit 38159e9 gave the same figures. The delay testbench drives the whole analog core with the extracted window, steps the selects as select.sp does and starts the delay on the same edge. The mutex and latch testbenches add 1 mV rms of seeded noise to each request, the kT/C of a 4 fF node, because a noiseless simulation leaves an exact tie at its balance point for good.

| Row | Limit | Result | Margin | Worst at | Testbench |
|---|---|---|---|---|---|
| Mutex, both grants in one race, -100 to +100 ps in 5 ps steps (mutex_both) | at most 0 cases | 0 | 0 | every corner | mutex |
| Mutex, no grant within 2 ns (mutex_unresolved) | at most 0 cases | 0 | 0 | every corner | mutex |
| Mutex, a grant left high or moved by a withdrawn request (mutex_wrong) | at most 0 cases | 0 | 0 | every corner | mutex |
| Mutex, later request to a grant (mutex_resolve) | at most 2 ns | 0.717 ns | 1.28 ns | slow_cold, exact tie | mutex |
| Latch, inc and dec together (latch_both) | at most 0 cases | 0 | 0 | every corner | latch |
| Latch, no decision within 2 ns (latch_unresolved) | at most 0 cases | 0 | 0 | every corner | latch |
| Latch, an illegal outcome (latch_wrong) | at most 0 cases | 0 | 0 | every corner | latch |
| Latch, input edge to inc or dec (latch_resolve) | at most 2 ns | 1.185 ns | 0.815 ns | slow_cold, exact tie | latch |
| Latch, both enables low to inc and dec low (latch_clear) | at most 2 ns | 0.321 ns | 1.68 ns | slow_cold | latch |
| D less the select edge to correct outputs (delay_margin) | at least 40 ns | 80.8 ns | 40.8 ns | fast_hot | delay |
| The same, 4 mismatch samples (delay_margin_mismatch) | at least 40 ns | 56.2 ns | 16.2 ns | fast_hot, sample 2 | delay |
| Longest D (delay_max) | at most 400 ns | 294.4 ns | 105.6 ns | slow_cold | delay |
| D restarted 2 ns after start fell, against D after a rest (delay_restart) | at most 5 ns | 1.71 ns | 3.29 ns | slow_cold | delay |
| Steps with a wrong output or a failed measure (delay_errors) | at most 0 cases | 0 | 0 | every corner | delay |
| D on the bias generator and window alone (delay_floor) | at least 144 ns | 184.4 ns | 40.4 ns | fast_hot | delay_alone |

D is 185, 241 and 294 ns at fast_hot, tt and slow_cold. The planted fault tests/faults/delay_cap_third.patch draws the delay's capacitor at a third of its area, and delay_floor must fail on it.

#### Whole circuit

Every whole-circuit row of the clockless mode is judged at the mixed level, at every corner it names, each case in a run of its own (sweeps/clockless_mixed.toml): the locked sine_half stimulus, both halves, and its 4 mismatch samples at fast_hot; the full-scale 20 kHz sine, both halves; the locked wake stimulus and the input parked at 0.09 V and at 0.51 V; the slow host, acknowledging 2 us after each request on the rising quarter period of the full-scale 20 kHz sine; the latency at 12.57 mV/us with the loop cycle, and the same ramp after the input has been parked 21 us for the quiet row; the locked ripple stimulus; power-down asserted for 4 us, 5 us into the full-scale 10 kHz sine, with a handshake open and the host acknowledging 2 us after each request; and the power at tt over one period of the full-scale 10 kHz sine. Each testbench also has a row for the control's timing monitors (timing_faults) and one for late inputs. The full-scale 40 kHz sine, half a period about each peak, is a stretch figure: its steepest crossings come every 124 ns, faster than the loop cycle.

Each row was costed on its own run before it was placed. At the mixed level a run costs some 25 CPU-seconds for each step of the loop and 2 to 3 for each microsecond in which the loop is quiet, so the cost follows the events, not the length:

| Case | Runs | Simulated us | CPU-seconds a run | CPU-minutes, all runs |
|---|---|---|---|---|
| sine_half, 10 kHz, both halves | 6 | 54.5 | 835 to 1085 | 98.9 |
| sine_half, 4 mismatch samples at fast_hot | 4 | 54.5 | 766 to 812 | 52.5 |
| 20 kHz sine, both halves | 6 | 29.5 | 620 to 704 | 67.6 |
| 40 kHz sine, both halves (stretch) | 6 | 17.0 | 715 to 776 | 74.8 |
| wake | 3 | 14.5 | 243 to 257 | 12.5 |
| input parked at 0.09 V and 0.51 V | 6 | 10.5 | 202 to 242 | 22.4 |
| slow host | 3 | 19.5 | 294 to 320 | 15.5 |
| latency ramp | 3 | 7.5 | 109 to 115 | 5.6 |
| latency ramp after 21 us parked (quiet) | 3 | 28.5 | 117 to 133 | 6.2 |
| ripple | 3 | 24.5 | 415 to 485 | 22.7 |
| power-down mid-sine | 3 | 33.5 | 399 to 409 | 20.2 |
| power, one period at tt | 1 | 104.5 | 1698 | 28.3 |
| all | 47 | | | 427 |

Which rows run where:

| Level | Where | What |
|---|---|---|
| transistors | CI (signoff/clockless.toml) | the mutex, latch, delay and arbitration rows at every corner |
| mixed against transistors | CI at typ (signoff/hctrl.toml); make clockless at typ, slow and fast | the control alone, every interval within 10 % |
| mixed | CI, the planted fault's check (make clockless-check) | the latency ramp at tt, on a clean and on a patched copy |
| mixed | make clockless-sweep (results/clockless_mixed.md) | every whole-circuit row at every corner it names |
| transistors against mixed | make clockless (results/clockless.md) | the latency ramp and the wake at three corners, the slow host and the quiet park at tt |

The order of placement begins with sine_half, both halves at the three corners, at about 99 CPU-minutes, and the next rows in the order (the wake and the parked inputs, 35 CPU-minutes at the three corners) do not fit either: CI's 100 CPU-minutes hold the clocked macro and the clockless block testbenches with a few minutes to spare (the CI runs under "Results" give their time). No row fits, so every one runs in `make clockless-sweep`, whose table, results/clockless_mixed.md, is committed, and signoff/pending says so (clockless_rows_outside_ci). CI runs the mixed level on the latency ramp at tt as the check of the planted timing fault, on a clean copy and on the patched one. The rows below are each at its worst point, from the runs of `make clockless-sweep` in a clone of commit 105cc48, whose 40 kHz runs were made by the same signoff sim command at tt and then at slow_cold and fast_hot (mixed level, window core extracted, other cells schematic):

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

Two rows are not met, and both stand in signoff/pending with their figures. At fast_hot the locked ripple stimulus gave 2 extra events: with the input parked half an LSB above T(15), the lower comparator's output rises some 50 ns after a rising edge of the 1 MHz ripple on vdda, the latch steps the loop down at once, and the ramp brings it back. It is not settling after the wake: two diagnostic runs tripped on the same edge with the ramp started 10 us after the release, and on the first rising edge after 6 us with the ripple held off until then. The clocked macro's comparators, parked the same way on the same ripple at fast_hot, do not trip. The cause is not found yet (doc/failures.rst). At slow_cold the power-down run took one input edge late: pd_req's rise reached the control 58 ps late inside a step back of the co-simulation; every other row of that run is met.

The planted timing fault (tests/faults/hreg_bundling_delay.patch, a fault of signoff/clockless.toml) clocks the offer straight from the level clock, with the two bundling delay cells before it left out. Every event is still the right one, so an event check or a zero-delay model of the control could not see it; only the setup monitors of the mixed level do. `make clockless-check` runs the latency ramp at tt at the mixed level and judges its rows: on the patched copy clockless_latency_timing fails, the first monitor reporting setup short by 65.9 ps at 4644.229 ns, with the same three events and a latency of 153.4 ns (run by hand on a patched clone of commit ade1fa6, 107 CPU-seconds).

At fast_hot with vdda at 1.14 V and vddd at 1.32 V (finding 28 of the design review), every clockless block row and sine_half at the mixed level, both halves, are met (`make crossings-clockless`, results/crossings_clockless.md, schematic with the extracted window core): the delay margin is 62.3 ns against the 40 ns floor, and sine_half delivers every event with no missed, extra or flagged one, no timing fault and no late input.

#### The control as transistors against the mixed level

`make clockless` runs the latency ramp and the wake at the three corners, and the slow host and the quiet park at tt, with the control as the kit's transistor cells (sweeps/clockless.toml, at 1 ns steps, reltol 1e-4, abstol 1e-13 and chgtol 1e-16), each beside the mixed-level run of the same stimulus, and writes results/clockless.md. Every pair delivered the same events, levels, directions and lost flags in the same order, from the runs of sweeps/clockless.toml run from a copy of the working tree before commit 4b60964, with the same stimuli and netlists as that commit (its quiet run was made while the latency deck's park defaulted to 21 us, and is linked under the folder name that the configuration now gives), and the mixed-level runs of the sweep above; CPU-seconds marked (files) are timed by the run's files, the deck of that copy printing no analysis time (schematic, window core extracted):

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

The control is a few ns of the latency and the loop cycle, so these pairs agree whatever its delays; the control-alone comparison above is the one that can fail on the control. Parked 20 us after armed at tt, no port of the transistor control and no node of its analog cells switched, and vddd drew 144.9 nA, against 14.9 nA at the mixed level, where the control draws nothing: the control itself draws 130.0 nA at 27 C. The Liberty's leakage of its 119 cells sums to 22.4 nA at the typical corner (25 C), 112.9 nA at the slow (125 C) and 45.5 nA at the fast (-40 C), so the transistor models leak some six times the typical Liberty's sum; at fast_hot (100 C) the same difference over the microsecond parked before the ramp is 1985 nA, which no Liberty of the kit bounds (finding 25). The control's own vddd energy, the transistor run's less the mixed run's and its leakage, is 1.87 pJ at tt, 1.44 pJ at slow_cold and 2.53 pJ at fast_hot per event on the latency ramp.

## Using it

The project needs ngspice 45, xschem, Magic, Verilator with ngspice's vlnggen, Icarus Verilog 13, Yosys, OpenSTA (`sta`) and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, and the IHP SG13G2 PDK under `$PDK_ROOT`. KLayout and matplotlib draw the pictures. It also needs `signoff`, the sign-off command of this team: its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

To run the full-scale sine at the typical corner and write the event table (build/demo/events.csv) and a plot (build/demo/sine_full.png):

```
make demo
```

To build everything from source, run the Python tests and then `signoff run` on every configuration in signoff/, and print the open items:

```
make test
```

One testbench at one corner, while you design, is run with `signoff sim signoff/onelac.toml BENCH --corner tt`.

To draw the window core and its picture (doc/window_layout.png), run `make layout layout-png`. After `make test`, `make plots` draws the datasheet's threshold and spectrum plots, and `make flow` takes the control logic through the OpenROAD flow into build/flow.

`make clockless-sweep` runs every whole-circuit row of the clockless variant at the mixed level (sweeps/clockless_mixed.toml) at every corner it names, half the cores at a time, and writes results/clockless_mixed.md with each row at each point and the CPU time of each run; it takes some seven CPU-hours (427 CPU-minutes in the runs of results/clockless_mixed.md). To run one of its testbenches at one corner, use `signoff sim sweeps/clockless_mixed.toml clockless_sine_half --corner tt --samples 0 --at polarity=1`; signoff voids the run (signoff/pending says why), and `python3 -m onelac.posts.standin sweeps/clockless_mixed.toml clockless_sine_half --runs build/signoff/clockless_mixed.sim.clockless_sine_half --corner tt --at polarity=1` judges its rows. `make clockless-check` runs the latency ramp at tt at the mixed level and judges its rows, the check that the planted timing fault must fail.

`make clockless` runs the transistor-level cross-check (sweeps/clockless.toml): the latency ramp and the wake at the three corners, and the slow host and the quiet park at tt, with the control as the kit's transistor cells, each beside the mixed-level run of the same stimulus, then the control-alone testbench (signoff/hctrl.toml) at its three Liberty corners, two runs at a time, and writes results/clockless.md. It takes some six CPU-hours.

Two sweeps run outside CI and write their tables into results/, which are committed. `make mismatch` runs the threshold ramp over 64 mismatch samples at tt and 16 at each extreme corner. `make crossings` runs each block's shortest testbench and sine_half at the three crossings of the corner ranges that sweeps/crossings.toml defines, then the clockless block testbenches and the mixed-level sine_half, both halves, at fast_hot with vdda at 1.14 V and vddd at 1.32 V (sweeps/crossings_clockless.toml, results/crossings_clockless.md). Together they took 16 minutes of wall time and 107 CPU-minutes on 8 cores.

The datasheet measurements run two simulations at a time and also write their tables into results/. `make noise` runs benches/noise.sp (configured in sweeps/datasheet.toml) at tt, slow_cold and fast_hot, and gives each comparator's input-referred noise at mid-scale with an estimate of the rate of false events that it causes. `make kickback` runs sine_half at the same corners, both halves, and measures how far vin leaves the source at each select edge. `make source` runs sine_half at slow_cold and fast_hot, both halves, with its source resistance (the parameter rsource, 1 kOhm in CI) swept from 1 kOhm to 1 MOhm, and then twice more between the last pass and the first failure.

## Design

| Cell | View | Contents |
|---|---|---|
| onelac_string | xschem, cells/ | 32 rppd segments of 6.25 kOhm, power-down switch at the vrefl end |
| onelac_tree | xschem, cells/ | 32:1 transmission-gate tree, switches 1u/0.5u, select buffers behind a pd header (used twice) |
| onelac_window | xschem, cells/ | both comparators and their bias mirror |
| onelac_bias | xschem, cells/ | beta multiplier with start-up and power-down |
| onelac_pdshift | xschem, cells/ | level shifter of the power-down request from vddd to vdda |
| onelac_analog | SPICE, spice/ | the leaf cells wired together, with estimated wire loads and 20.2 pF of kit MIM capacitance on each reference (13467 um2 a pin) |
| onelac_clockless | SPICE, spice/ | onelac_analog with the decision latch, two mutexes, two matched delays and the synthesised handshake control |
| onelac_ctrl | SystemVerilog, rtl/ | synchronisers, level register, time stamp, wake sequencer |
| onelac_cosim | SystemVerilog, rtl/ | onelac_ctrl with one input and one output vector for d_cosim |

The ports of onelac_analog are listed below. The control logic and its co-simulation wrapper are described in rtl/README.md.

| Port | Direction | Meaning |
|---|---|---|
| vin | in | analog input, 0.1 to 0.5 V |
| vrefh, vrefl | in | references, 0.5 V and 0.1 V |
| pd | in | power-down from the logic (vddd level, 1 = off) |
| sel_hi0..4, sel_lo0..4 | in | tree selects from the logic (vddd level) |
| up, dn | out | comparator outputs (vdda level) |
| vdda, vddd, vssa | supply | analog supply, logic supply, ground |

The measurement is the event extractor in the Python package onelac. It reads the testbench's binary raw file, decodes the events at each ev_valid, builds the ideal hysteretic crossing list of the source waveform, and aligns the two in order by level and direction. An event is accepted for a crossing of T(j) from when the source comes within half an LSB of T(j) until it is half an LSB past it (or turns), plus 620 ns and one timer period. Unmatched crossings are missed events and unmatched events are extra.

The thresholds come from the ramp testbench, which leaves the clock and the logic out. The input rises from 0.0875 V to 0.5 V at 3.125 mV/us and falls back, and the testbench steps the tree selects as the loop would, half an LSB past each threshold, so that each comparator has 2 us to fire and 2 us to recover. A threshold is the input voltage when the comparator output that the step serves crosses vdda/2, each comparator judged at its own threshold. The script onelac/posts/clocked_ramp.py runs benches/ramp.sp with steps of up to 100 ns. Some runs stop with "timestep too small" at a comparator edge (see doc/failures.rst), and the script then resumes the ramp, parked mid-step before the first threshold that the run did not complete, with a shorter step. The resumed runs of a sample are counted in its figure resumed_runs.

| Folder | Contents |
|---|---|
| cells/ | leaf schematics and symbols |
| spice/ | the analog core |
| rtl/ | control logic |
| flow/ | OpenROAD flow configuration and constraints of the control logic |
| layout/ | the Magic script of the window core and its picture |
| benches/ | ngspice testbenches and their common rig |
| onelac/ | event extractor, threshold measurement, ramp script, event model and its testbench, logic cases and testbench, flow script, sweep tables, plots |
| tests/ | tests of the Python package; tests/logic the logic testbenches; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | sign-off configuration, the copy of the locked limits, the open items |
| sweeps/ | the configuration of the corner crossings, outside CI |
| results/ | the committed tables of the sweeps |
| doc/ | datasheet, design review, design failures, plots |
