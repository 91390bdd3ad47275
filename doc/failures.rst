Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic.

Search loads one level high after power-down
--------------------------------------------

The first schematic run of sine_half at tt missed the crossing of T(16). The binary search had loaded k = 16 for an input parked at T(15.5), so the macro already stood one level up when the sine started.

Cause: before the search the upper tree selected T(1). The first trial moved it to T(16), a step of 187 mV against the input's side. The upper comparator took 280 ns to fall, and the synchroniser sampled its output 250 ns after the select changed, so the trial bit was kept.

Fix: while the sequencer is in OFF and SETTLE, the upper tree is parked on the first trial tap, T(16). The comparator then has the whole settling time for the largest step of the search, and the later steps move the threshold by 100 mV at most. The same run then gave zero missed and zero extra events.

Event level missing from the co-simulated outputs
-------------------------------------------------

A single 36-bit output vector of the control logic read back wrong in ngspice: with only bit 0 set, bit 32 also read high.

Cause: ngspice's Verilator shim addresses the bits of a port with a shift of a 32-bit integer, so bits above 31 alias onto the low bits.

Fix: the co-simulation wrapper drives 31 output bits and leaves ev_level out. The testbench rig bridges a second copy of the sel_hi bits out under the name ev_level, because both are loaded with the new k on the same clock edge and sel_hi cannot change for the next 3 cycles.

Second stage with a plain current-source load
---------------------------------------------

With a PMOS current-source load on the second stage, the comparator was either slow (about 430 ns of delay on the 3.125 mV/us ramp) or its static offset moved by about 2 mV between corners.

Cause: the trip point of the second stage depends on the ratio of its load current to the current that the first stage's output can sink, and in this PDK the threshold of a device depends on its length, so a fixed ratio does not hold over the corners.

Fix: each comparator has a replica of the second-stage NMOS, biased from the mirror node, feeding a PMOS diode of five units. The second-stage load is four of those units, so the stage trips just below the first stage's balance point at every corner. The cost is about 1 uA a comparator.

Power-down measures evaluated twice
-----------------------------------

The powerdown testbench ran its transient twice and its derived figures then read as failed.

Cause: not established. The deck held .meas cards with parameter expressions beside a tran command in its .control block, and ngspice ran a second analysis in which those measures failed.

Fix: every measurement is made in the .control block after the transient, with literal windows.
