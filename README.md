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

The figures below were taken from the CI run of commit 067a71c on 2026-12-22: `.ci/run` in a fresh clone with an empty HOME and a copy of the shared documents beside it, which calls `make test` and so `signoff run` on signoff/onelac.toml and signoff/window.toml. Both ended in SIGNOFF PASS, with nothing open in signoff/pending. Every whole-circuit, window, select and model testbench simulates the extracted window core (capacitance only), with the string, the trees, the bias and the level shifter as schematics with estimated wire loads. The tree and taps testbenches are all schematic, the model rows compare the event model with those transistors, and the logic and flow rows judge the RTL and the routed standard cells. Each result is the worst over the corners (and mismatch samples) that the row runs at, and the margin is its distance to the limit. signoff's own tables label every row "schematic", but each run's cells.spice holds the extracted window core.

| Row | Limit | Result | Margin | Worst at | Testbench |
|---|---|---|---|---|---|
| Missed events, half period of the full-scale 10 kHz sine about the upper peak (sine_missed) | at most 0 events | 0 | 0 | every corner | sine_half |
| Extra events, the same (sine_extra) | at most 0 events | 0 | 0 | every corner | sine_half |
| Missed events, one whole period through both clamps (period_missed) | at most 0 events | 0 | 0 | tt | sine_full |
| Extra events, the same (period_extra) | at most 0 events | 0 | 0 | tt | sine_full |
| Worst of the 62 thresholds against ideal, slow ramp, untrimmed, 16 mismatch samples (threshold) | at most 6.25 mV | 1.952 mV | 4.298 mV | tt, sample 7 | ramp |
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
| Power-down current from a cold start (powerdown_cold) | at most 0.5 uA | 0.09583 uA | 0.4042 uA | fast_hot | powerdown |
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

The CI run took 497 s of wall time on 8 cores and 50.6 CPU-minutes (50.1 user and 0.5 system, as `time` prints them), within the 60 CPU-minutes that CI is held to. On a machine with 2 cores that runs three times slower, that is about 76 minutes of wall time, inside CI's 120. The same run of commit b23171f, before the code was tidied without a change of figures, took 498 s and 52.2 CPU-minutes. The time of each testbench in that run is below, from the start and end of each run's files; the runs shared the 8 cores, with no other load on the machine.

| Testbench | Runs | Time of one run | Total |
|---|---|---|---|
| sine_half (upper and lower half, 4 mismatch samples) | 9 | 76 s (at most 86 s) | 681 s |
| ramp (16 mismatch samples) | 16 | 54 s (at most 82 s) | 871 s |
| ripple | 6 | 61 s | 367 s |
| model (block runs, then the two-tone input) | 3 | 107 s | 320 s |
| select | 3 | 66 s | 197 s |
| sine_full | 1 | 140 s | 140 s |
| flow | 1 | 102 s | 102 s |
| wake | 3 | 17 s | 52 s |
| powerdown | 2 | 17 s | 35 s |
| window | 3 | 10 s | 31 s |
| tree | 3 | 8 s | 25 s |
| bias_startup | 3 | 7 s | 21 s |
| taps | 3 | 3 s | 8 s |
| logic | 1 | 5 s | 5 s |
| planted faults (3 taps runs, 3 window runs, 1 logic run, one LVS check) | 7 | | 29 s, as signoff reports it |

Seven of the 16 ramp samples of that run stopped short once or twice and were resumed (doc/failures.rst gives the cause that is known). Against the CI run of commit 4c89871 (53.0 CPU-minutes before the model, the logic testbench and the flow were added), three changes made room: the co-simulated testbenches run with trtol 20 in place of 7 (7 to 9% less time, each event within 2.3 ns), the select testbench waits 1.4 us per step in place of 2.2 us (each settling time within 0.25 ns), and the tree fault is caught by the DC taps testbench in seconds in place of two runs of sine_half.

Two sweeps outside CI complete the corners. `make mismatch` (results/mismatch.md, from commit dbb5c96) ran the ramp over 64 samples at tt and 16 at each extreme corner: the worst threshold error was 2.01 mV at tt (mean 1.21 mV, sigma 0.34 mV), 1.94 mV at slow_cold and 2.49 mV at fast_hot, and no run failed. `make crossings` (results/crossings.md, from the same commit) ran each block's shortest testbench and sine_half at three crossings of the corner ranges (slow and cold with the resistors and capacitors fast; fast and hot with both supplies low; fast and hot with the resistors and capacitors slow), and every row was met there.

Three more measurements outside CI give the figures below for the datasheet, on the same netlists. All three ran with the testbenches of commit 5857ded, and their tables are results/noise.md, results/kickback.md and results/source_impedance.md.

| Figure | Result | Worst at |
|---|---|---|
| Input-referred noise of each comparator at mid-scale, 1 Hz to 1/(2 x delay) | 84.6 to 116.8 uV rms upper, 164.7 to 236.1 uV rms lower | fast_hot, lower comparator |
| False events a second from noise alone, input half an LSB from a threshold (estimate) | 1e-148 or less | fast_hot, lower comparator |
| Input kickback at a select edge, 1 kOhm source | -24.0 mV and +5.6 mV | fast_hot, lower half |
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

onelac/model.py predicts the macro's events from its input waveform: the tap voltages, each comparator's static threshold, its delay against the input slope and its recovery, the thresholds' shift with vdda, and a cycle model of the control logic with its synchronisers, blanking, clamps, wake sequence and 8 MHz time stamp. The model testbench (onelac/modelbench.py) fits it at each corner to its own block runs, benches/taps.sp and benches/model_window.sp, through the same netlists that sign-off simulates, then runs the whole circuit and the model on the 50 us two-tone input and compares their events. The datasheet gives its parameters at each corner and shows how to run it on your own waveform. Its tests (tests/test_model.py) include the known answer of 2(kmax - kmin) events a period for sines between several pairs of levels, which a halved LSB fails, event times that follow the comparator delay exactly, which a doubled delay fails, and rejected parameter files that are missing, cut short or garbled.

## Control logic

The control logic has its own testbench, run by `python3 -m onelac.logicbench` as the `logic` testbench of signoff/onelac.toml. It replays each case in tests/cases/logic through onelac_ctrl in Icarus and compares every output on every clock cycle with the event model. A case is a pair of files: `NAME.in` holds the changes of rst_n, pd, up and dn, and `NAME.out` holds the expected outputs, where a cycle without a line repeats the line before it. The cases are written by `python3 -m onelac.logiccases tests/cases/logic` and cover the fastest legal slope, both clamps, an input parked beyond either end through the wake, pd asserted in every state and released at ten clock phases, the time-stamp wrap with and without a level event, both comparators high at once, and an input that moves through the whole wake. The testbench also runs an Icarus reset test that releases rst_n with the clock running and counts outputs that are unknown after reset. The planted fault tests/faults/ctrl_blanking.patch cuts the blanking to two cycles, and the testbench must fail on it.

The logic is taken through the stock OpenROAD flow for sg13g2_stdcell at 8 MHz by onelac/flow.py, the `flow` testbench, with the configuration and constraints in flow/. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, and the script then times the routed layout with its extracted parasitics at each corner alone. The datasheet gives its figures.

## Using it

The project needs ngspice 45, xschem, Magic, Verilator with ngspice's vlnggen, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, and the IHP SG13G2 PDK under `$PDK_ROOT`. KLayout and matplotlib draw the pictures. It also needs `signoff`, the sign-off command of this team: its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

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

Two sweeps run outside CI and write their tables into results/, which are committed. `make mismatch` runs the threshold ramp over 64 mismatch samples at tt and 16 at each extreme corner. `make crossings` runs each block's shortest testbench and sine_half at the three crossings of the corner ranges that sweeps/crossings.toml defines. Together they took 16 minutes of wall time and 107 CPU-minutes on 8 cores.

The datasheet measurements run two simulations at a time and also write their tables into results/. `make noise` runs benches/noise.sp (configured in sweeps/datasheet.toml) at tt, slow_cold and fast_hot, and gives each comparator's input-referred noise at mid-scale with an estimate of the rate of false events that it causes. `make kickback` runs sine_half at the same corners, both halves, and measures how far vin leaves the source at each select edge. `make source` runs sine_half at slow_cold and fast_hot, both halves, with its source resistance (the parameter rsource, 1 kOhm in CI) swept from 1 kOhm to 1 MOhm, and then twice more between the last pass and the first failure.

## Design

| Cell | View | Contents |
|---|---|---|
| onelac_string | xschem, cells/ | 32 rppd segments of 6.25 kOhm, power-down switch at the vrefl end |
| onelac_tree | xschem, cells/ | 32:1 transmission-gate tree, switches 1u/0.5u, select buffers behind a pd header (used twice) |
| onelac_window | xschem, cells/ | both comparators and their bias mirror |
| onelac_bias | xschem, cells/ | beta multiplier with start-up and power-down |
| onelac_pdshift | xschem, cells/ | level shifter of the power-down request from vddd to vdda |
| onelac_analog | SPICE, spice/ | the leaf cells wired together, with estimated wire loads |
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

The thresholds come from the ramp testbench, which leaves the clock and the logic out. The input rises from 0.0875 V to 0.5 V at 3.125 mV/us and falls back, and the testbench steps the tree selects as the loop would, half an LSB past each threshold, so that each comparator has 2 us to fire and 2 us to recover. A threshold is the input voltage when the comparator output that the step serves crosses vdda/2, each comparator judged at its own threshold. The script onelac/rampbench.py runs benches/ramp.sp with steps of up to 100 ns. Some runs stop with "timestep too small" at a comparator edge (see doc/failures.rst), and the script then resumes the ramp, parked mid-step before the first threshold that the run did not complete, with a shorter step. The resumed runs of a sample are counted in its figure resumed_runs.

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
