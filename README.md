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

Every figure below is from the schematic: the xschem netlists of the leaf cells, with junction areas from the PDK and estimated wire loads, simulated in ngspice 45 with the control logic co-simulated through d_cosim. None is from the model or from an extracted layout yet. The figures were taken from the CI run of commit 873cb68 on 2026-12-21 (`.ci/run` in a fresh clone, which calls `make test` and so `signoff run signoff/onelac.toml`). Since that run, signoff/onelac.toml simulates the window core from its extracted layout (see Layout below), so a new run will give somewhat different figures. Each result is the worst over the corners listed, and the last column names the testbench that made it.

| Figure (row) | Limit | Result | Corners | Testbench |
|---|---|---|---|---|
| Missed events, half period of the full-scale 10 kHz sine about the upper peak (sine_missed) | at most 0 events | 0 events | tt, slow_cold, fast_hot | sine_half |
| Extra events, the same half period (sine_extra) | at most 0 events | 0 events | tt, slow_cold, fast_hot | sine_half |
| Missed events, one whole period through both clamps (period_missed) | at most 0 events | 0 events | tt | sine_full |
| Extra events, one whole period through both clamps (period_extra) | at most 0 events | 0 events | tt | sine_full |
| Worst of the 62 thresholds against ideal, slow ramp, untrimmed (threshold) | at most 6.25 mV | 2.068 mV | tt, 16 mismatch samples | ramp |
| Extra events under 50 mVpp at 1 MHz and 20 mVpp at 25 MHz on vdda (ripple_extra) | at most 0 events | 0 events | tt, slow_cold, fast_hot | ripple |
| Power-down release to the first correct event (wake) | at most 10 us | 7.441 us | tt, slow_cold, fast_hot | wake |
| Bias start-up from zero to within 2% (bias_startup) | at most 2 us | 0.1514 us | tt, slow_cold, fast_hot | bias_startup |
| Active power, vdda plus vrefh, over one period of the sine (power) | at most 60 uW | 22.43 uW | tt | sine_full |
| Active power, stretch (power_low) | at most 30 uW | 22.43 uW | tt | sine_full |
| Power-down current of vdda, vrefh and vrefl (1.26 V, 100 C) (powerdown) | at most 0.5 uA | 0.07687 uA | fast_hot | powerdown |
| Missed events, one whole period, every corner (period_missed_corners) | at most 0 events | 0 events | tt, slow_cold, fast_hot | sine_full |
| Extra events, one whole period, every corner (period_extra_corners) | at most 0 events | 0 events | tt, slow_cold, fast_hot | sine_full |
| Missed events under supply ripple (ripple_missed) | at most 0 events | 0 events | tt, slow_cold, fast_hot | ripple |
| Illegal loads and false events at wake (wake_wrong) | at most 0 events | 0 events | tt, slow_cold, fast_hot | wake |
| Extra events, 1 MHz ripple delayed 1/4, 1/2, 3/4 of a clock period (ripple_phase_extra) | at most 0 events | 0 events | tt, slow_cold, fast_hot, three delays each | ripple |
| Missed events, the same three delays (ripple_phase_missed) | at most 0 events | 0 events | tt, slow_cold, fast_hot, three delays each | ripple |
| Power-down current with vddd at 1.08 V (powerdown_low_vddd) | at most 0.5 uA | 0.07673 uA | fast_hot vddd=1.08 | powerdown |
| Tree settling to 0.5 mV, select 15 to 16 (tree_settle) | at most 150 ns | 83.84 ns | tt, slow_cold, fast_hot | tree |
| Tree settling to 0.5 mV, select 16 to 15 (tree_settle_down) | at most 150 ns | 93.61 ns | tt, slow_cold, fast_hot | tree |
| Upper comparator delay at 12.57 mV/us (window_delay_up) | at most 200 ns | 140.2 ns | tt, slow_cold, fast_hot | window |
| Lower comparator delay at 12.57 mV/us (window_delay_dn) | at most 200 ns | 111.9 ns | tt, slow_cold, fast_hot | window |
| Lower comparator delay through 0.1 V (window_delay_bottom) | at most 200 ns | 93.69 ns | tt, slow_cold, fast_hot | window |
| Upper comparator delay through 0.5 V (window_delay_top) | at most 200 ns | 142.8 ns | tt, slow_cold, fast_hot | window |
| Comparator recovery after a one-LSB window step (window_recovery) | at most 160 ns | 107.7 ns | tt, slow_cold, fast_hot | window |

The rows of the model, the logic testbench and the flow are not measured yet. They stand in signoff/pending with the parts of the specification that are not built yet.

One ramp run (276 us simulated, tt, no mismatch, `signoff sim signoff/onelac.toml ramp --corner tt --samples 0` alone on the machine) took 481 s of CPU time. The whole CI run of commit 873cb68 took 1299 s of wall time and 165 minutes of CPU time on 8 cores, and each of its 16 ramp samples took 417 to 535 s.

The plot below is from `make demo` (sine_full at tt, schematic). The reported level follows the source one LSB behind, and it stops at T(31) and T(0) where the clamps hold it.

![Full-scale 10 kHz sine at tt: source and reported level](doc/sine_full.png)

## Layout

The window core (onelac_window, both comparators with their bias mirror) is drawn by layout/onelac_window.tcl, one Magic script on the PDK's device generator, and `make layout` writes build/layout/onelac_window.gds. Each input pair is two rows of ten 4/2 um fingers, A A B B B B A A over B B A A A A B B, with a dummy at each end of a row whose gate is tied to the tail. The mirror loads are two rows of 5/10 um fingers, L K over K L. The upper comparator is the mirror image of the lower one about the bias column. The NMOS sit inside a substrate ring, and each PMOS well (supply, rail, and the two tails) has its own n-well ring.

![Window core layout](doc/window_layout.png)

signoff/window.toml signs the core off alone: DRC in the PDK's KLayout deck, LVS against the schematic netlist, capacitance extraction, and the upper comparator's mid-scale delay on the extracted netlist at the three corners. Its planted fault leaves out the via at the foot of each mirror line, which LVS must catch. signoff/onelac.toml simulates the extracted core in the whole circuit. The table below is from `signoff run signoff/window.toml` and `signoff sim` on this layout, outside CI.

| Figure | Result |
|---|---|
| DRC errors (KLayout deck) | 0 |
| LVS | 36 devices and 9 ports match |
| Area | 3220 um2 (76.4 x 42.1 um) |
| Wiring capacitance | 239 fF |
| Upper comparator delay, extracted (schematic) | 150.0 ns (134.4 ns) at tt, 157.9 ns at slow_cold, 141.5 ns at fast_hot |
| Lower comparator delay at tt, extracted (schematic) | 109.4 ns (99.6 ns) |
| Comparator recovery at tt, extracted (schematic) | 115.2 ns (103.8 ns) |
| Window core supply current at tt, extracted (schematic) | 15.43 uA (14.37 uA) |
| sine_half at tt, extracted core | 0 missed, 0 extra, 31 events |

The extracted core draws 1.07 uA more than the schematic because the layout splits each 10/10 um mirror load into two 5 um wide fingers. The narrower fingers need 16 mV more gate voltage, which the replica NMOS of the second stage copies. The schematic with the loads entered as two fingers (ng=2) gives the same current and mirror voltage as the extracted netlist.

## Using it

The project needs ngspice 45, xschem, Verilator with ngspice's vlnggen, Python 3 with numpy, and the IHP SG13G2 PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of this team: its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

To run the full-scale sine at the typical corner and write the event table (build/demo/events.csv) and a plot (build/demo/sine_full.png):

```
make demo
```

To build everything from source, run the Python tests and then `signoff run` on every configuration in signoff/, and print the open items:

```
make test
```

One testbench at one corner, while you design, is run with `signoff sim signoff/onelac.toml BENCH --corner tt`.

To draw the window core and its picture (doc/window_layout.png), run `make layout layout-png`.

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

| Folder | Contents |
|---|---|
| cells/ | leaf schematics and symbols |
| spice/ | the analog core |
| rtl/ | control logic |
| benches/ | ngspice testbenches and their common rig |
| onelac/ | event extractor and the demo plot |
| tests/ | tests of the extractor; tests/cases holds inputs written here |
| signoff/ | sign-off configuration, the copy of the locked limits, the open items |
| doc/ | design review and design failures |
