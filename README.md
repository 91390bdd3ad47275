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

Every figure below is from the schematic (xschem netlists of the leaf cells, with junction areas from the PDK and estimated wire loads), simulated in ngspice 45 with the control logic co-simulated through d_cosim. None is from the model or an extracted layout yet. The runs are those of `make test`, which calls `signoff run signoff/onelac.toml`; the table was taken from build/signoff/onelac/spec/values.csv of the run named in the last column.

| Figure | Limit | Result | Corners | Run |
|---|---|---|---|---|
RESULTS

The CPU time of one ramp run (276 us simulated, tt, no mismatch) was RAMPCPU s with seven other simulations sharing the machine (`signoff sim signoff/onelac.toml ramp --corner tt --samples 0`). The whole CI run (`.ci/run` in a fresh clone with an empty HOME) took CIWALL minutes of wall time on 8 cores.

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
