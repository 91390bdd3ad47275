# Control logic

The control logic (`onelac_ctrl.sv`) runs on the 8 MHz timer clock. It synchronises the two comparator outputs and the power-down request, steps the level register k, stamps each event with a free-running 16-bit counter and sequences the wake-up of the analog cells. Every flip-flop has an asynchronous reset, and the reset is released through a two-flop synchroniser, so no output is unknown after reset.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | 8 MHz timer clock |
| rst_n | in | 1 | asynchronous reset, active low |
| pd | in | 1 | power-down request, asynchronous |
| up, dn | in | 1 each | raw comparator outputs, asynchronous |
| pd_ana | out | 1 | power-down to the analog cells (1 = off) |
| sel_hi | out | 5 | upper tree select, k while tracking |
| sel_lo | out | 5 | lower tree select, always max(sel_hi - 1, 0) |
| ev_valid | out | 1 | one-cycle strobe per event |
| ev_up | out | 1 | direction of a level event |
| ev_level | out | 5 | new k after the event |
| ev_time | out | 16 | time-stamp counter at the event |
| ev_wrap | out | 1 | the event marks a wrap of the time stamp, with no level change |
| armed | out | 1 | events enabled |

The event fields hold their last value between strobes, so you should read them only while ev_valid is asserted.

## Operation

While tracking, a step is taken on the synchronised level of up or dn. When both are high, no step is taken. After every step both inputs are ignored for 3 cycles, so k can change at most once every 4 cycles. dn is ignored at k = 0 and up at k = 31.

The wake sequencer has the states below. A synchronised pd returns it to OFF from any state.

| state | pd_ana | armed | action |
|---|---|---|---|
| OFF | 1 | 0 | holds k at 0 and parks the upper tree on T(16) until pd falls |
| SETTLE | 0 | 0 | waits 20 cycles, upper tree still on T(16) |
| ACQUIRE | 0 | 0 | 5-step binary search on the upper comparator (4 cycles a step), loads k, then tracks without events until 3 unblanked cycles pass with both inputs low |
| TRACK | 0 | 1 | tracks and emits an event for every step |

During a search step, sel_hi is set to the trial level minus one, so the upper comparator tests the trial tap itself. The first trial tap, T(16), is already selected in OFF and SETTLE, because the largest step of the search would otherwise leave the comparator too little time to recover. Loading k counts as a step for blanking, because both synchronisers still hold decisions that were taken on the trial taps. From the falling edge of pd to armed takes 48 cycles (6.0 us): 2 in the pd synchroniser, 20 in SETTLE, 20 in the search and 6 for blanking and the quiet test.

The time-stamp counter runs from reset, also in power-down. When it wraps while armed, a wrap event is emitted (ev_wrap = 1, ev_up = 0, ev_level = k) with ev_time 0. If a level event is taken in that cycle, the level event is emitted first and the wrap event follows in the next cycle with ev_time 1.

## Co-simulation wrapper

`onelac_cosim.sv` wraps the control logic for the ngspice d_cosim model with one input vector and one output vector. vlnggen orders ports by their C width, and a single vector of each direction is the only case in which that order is obvious.

The ngspice shim addresses the bits of a vector with a shift of a 32-bit int, so bits above 31 alias onto the low bits. The output is therefore kept to 31 bits, and ev_level is left out of it. Read the event level from sel_hi while ev_valid is asserted, because both are loaded with the new k on the same edge and sel_hi cannot change again for 3 cycles.

The first node in a d_cosim port list connects to the most significant bit of the vector.

| vector bits | signal | position in the d_cosim list |
|---|---|---|
| in[4] | dn | 1 |
| in[3] | up | 2 |
| in[2] | pd | 3 |
| in[1] | rst_n | 4 |
| in[0] | clk | 5 |
| out[30] | armed | 1 |
| out[29] | ev_wrap | 2 |
| out[28:13] | ev_time[15:0] | 3 to 18 (ev_time[15] first) |
| out[12] | ev_up | 19 |
| out[11] | ev_valid | 20 |
| out[10:6] | sel_lo[4:0] | 21 to 25 (sel_lo[4] first) |
| out[5:1] | sel_hi[4:0] | 26 to 30 (sel_hi[4] first) |
| out[0] | pd_ana | 31 |

An instance therefore reads as follows, with digital nodes named after the signals:

```
adut [dn up pd rst_n clk] [armed ev_wrap t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ ev_up ev_valid slo4 slo3 slo2 slo1 slo0 shi4 shi3 shi2 shi1 shi0 pd_ana] onelac_ctrl
.model onelac_ctrl d_cosim simulation="build/cosim/onelac_cosim.so" delay=1n
```

## Building the shared library

Run these commands from the top of the repository:

```
rm -rf build/cosim && mkdir -p build/cosim
cd build/cosim && env -u CXXFLAGS -u CPPFLAGS ngspice vlnggen -- -j 2 --top-module onelac_cosim ../../rtl/onelac_ctrl.sv ../../rtl/onelac_cosim.sv
mv build/cosim/.so build/cosim/onelac_cosim.so
```

vlnggen names its output after the first source file that ends in `.v`. With `.sv` sources it writes `.so` and `_obj_dir`, so the library is renamed afterwards. The last step also fails when the build has failed, because vlnggen itself exits with status 0 in that case. The C++ is compiled with `-Os -fpic` and no `-march` option. The environment's compiler flags are cleared so that a host setting cannot add one.

Note that ngspice reports a library that fails to load only as a message (`d_cosim failed to load simulation binary`) and then runs with every output at zero. A testbench must treat that message in the log as a failure.

## Checks

The logic is plain SystemVerilog and builds with the other tools as follows:

```
verilator --lint-only -Wall rtl/onelac_ctrl.sv
iverilog -g2012 -o /dev/null rtl/onelac_ctrl.sv rtl/onelac_cosim.sv
yosys -p 'read_slang rtl/onelac_ctrl.sv; synth -top onelac_ctrl; select -assert-none t:$dlatch t:$_DLATCH_*; stat'
```
