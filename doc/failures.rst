Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic unless the entry names the extracted window.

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

Time step collapse on the threshold ramp
----------------------------------------

With the logic left out, the ramp first ran with a 50 ns maximum step and stopped with "timestep too small" (about 1e-19 s) at a comparator edge, at a different edge in each corner and sample. It also stopped at 20, 25 and 100 ns, with trtol raised to 20, 100 or 1000, with the KLU solver, and with gmin, the iteration limit or node damping changed. Over 16 mismatch samples at tt, 3 to 5 runs stopped at every step of 20 ns or more that was tried. The six runs made with a 10 or 15 ns step did not stop, but such a run takes three times as long.

Cause: not established. The run stops in the step after one in which a comparator output and the kit buffer behind it switch completely. Replacing the string or the trees with ideal parts moved or removed the stop in single runs, so no one device was found.

Fix: onelac/posts/clocked_ramp.py runs the ramp with steps of up to 100 ns and trtol 20, and when a run stops short it resumes the ramp, parked mid-step before the first threshold that the run did not complete, with the next shorter step (70, 50, 35, 25 and finally 10 ns with the default trtol). The thresholds of three samples lay within 0.14 mV of a run with a 10 ns step throughout.

Co-simulated testbenches twice as slow as the circuit needs
-----------------------------------------------------------

A whole-circuit testbench took about 5 CPU-seconds per simulated microsecond, and 60% of its time points lay within 5 ns after a clock edge.

Cause: ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, and every corner of a pulse source is a breakpoint, after which the step restarts at a tenth of the gap. The 1 ns clock edges thus cost about 12 points each.

Fix: the decks set xtrtol to 7 again, and the clock is a smooth wave with 1 ns edges (10 to 90 %), plus a triangle source whose corners fall on the clock edges, so that the logic sees each edge within a nanosecond. The ripple's square waves are smooth in the same way. sine_half at tt gave the same events, and a wake run's first event moved by 1.4 ns. The co-simulated testbenches keep a 10 ns maximum step (5 ns for the ripple), because sine_half at slow_cold stopped with "timestep too small" at 12.5, 15, 25 and 50 ns, and the ripple testbench at 10 ns.

Last event after the end of the run
-----------------------------------

With the extracted window, sine_full at fast_hot missed its last crossing, of T(15) upward at 110.0 us.

Cause: the event came 0.57 us after the crossing, and the run ended at 110.5 us, before the event and before the crossing's acceptance window closed.

Fix: the sine testbenches hold the source mid-step after the stimulus and run 1 us longer, so that every event of the stimulus falls inside the run.

Slower comparators in the drawn core
------------------------------------

The extracted window drew 1.07 uA more than the schematic at tt, and its upper comparator was 15.7 ns slower.

Cause: the layout splits each 10/10 um mirror load into two 5 um fingers to interleave them. The narrower fingers need 16 mV more gate voltage, which the second stage's replica copies.

Fix: the schematic now enters those loads as two fingers (ng=2), so schematic and layout agree. The delays stay inside their rows.

Metal2 rules at stacked vias
----------------------------

Magic's first DRC of the window layout found 15 minimum-area errors (M2.d) where a via1 and a via2 sat on a bare 0.3 x 0.3 um Metal2 pad, and widening those pads then broke a Metal2 spacing (M2.b) next to the vlogic bus.

Cause: the via stack procedure drew the smallest pad that encloses both vias.

Fix: the stack draws a 0.5 x 0.3 um pad, the output stack moved up by 0.2 um, and the park device's drain via became a full stack.

Select testbench measure at the last time point
-----------------------------------------------

The first run of the select-edge testbench failed a ``find ... at=`` measure whose time equalled the end of the run.

Cause: ngspice treats a measure at the last time point as out of the interval.

Fix: the run ends after the last measurement window.

Power-down testbench after a reset
----------------------------------

The second transient of the powerdown testbench, for the cold start, stopped with an undefined parameter after ``alterparam pd_after={vddd}`` and ``reset``, and then found no saved currents.

Cause: not established for the parameter. ``reset`` also clears the save list.

Fix: the cold run moves the release and the request past its end with plain numbers, and the save line is repeated after the reset.

Reconstruction on the simulated tap voltages
--------------------------------------------

The SNDR figure of the model fell from 56 to 52 dB at fast_hot, and by less elsewhere, once it was computed as a host would compute it.

Cause: the reconstruction placed each event at the tap voltage that the block run had measured, which a host cannot know. The tap errors of up to 0.9 mV at fast_hot were then missing from the error.

Fix: onelac/lib/model.py reconstructs on the nominal levels T(j) = 0.1 V + j x 12.5 mV, so that tap errors and comparator offsets both count.

A comparator slower than the blanking steps twice
-------------------------------------------------

A model test with a 300 ns comparator delay gave one step more than the sine crossed.

Cause: the recovery delay had been set equal to the crossing delay. After a step, the synchroniser samples the comparator 250 ns later, at the end of the blanking, and a comparator that is still high then takes a second step. The model reproduces what the logic would do.

Fix: none in the design, whose recovery (window_recovery, at most 160 ns) and select settling (select_settle, at most 200 ns) rows hold it inside the blanking. The model takes its recovery delay from its own block run, and the test sets it apart from the crossing delay.

Select testbench on the rig's drive
-----------------------------------

To save CI time, the select testbench was tried with its selects driven through 2 kOhm, as in the rig, and a 10 ns maximum step. The run at slow_cold stopped with "timestep too small" at 6.9 us, and at tt the worst settling moved from 104 to 127 ns.

Cause: the step is the one met on the ramp (see above). The 2 kOhm drive gives the tree's select inputs slower edges than the kit buffers do, and the settling is measured from the select input.

Fix: none. The select testbench keeps its kit buffers and its 5 ns step.

Model window runs with a 10 ns step
-----------------------------------

To save CI time, the ramps of the model's window runs were tried with a 10 ns maximum step in place of 5 ns. At tt the delays moved by less than 2 ns, but in the CI run the run at slow_cold stopped with "timestep too small" at 9.6 us and 7.6 us, with ngspice naming the node xbias.ta, so the model testbench failed there.

Cause: not established. It is the same stop that the ramp meets (see above), here in the window core and the bias generator alone.

Fix: the model's window runs keep the 5 ns step of the window testbench.

sine_half stops with a high source resistance
---------------------------------------------

In the source resistance sweep, sine_half at slow_cold with 100, 300 or 311 kOhm stopped with "timestep too small" at about 3.84 us, in the wake sequence, just after a search step from k = 15 to 7 had pulled vin down by 48 mV.

Cause: not established. It looks like the comparator-edge stop met on the ramp.

Fix: none. Those runs count neither way in results/source_impedance.md, and the sweep's refinement found values that ran on both sides of the limit.

Root clock buffer over the fanout limit
---------------------------------------

With CTS_BUF_DISTANCE = 100, the flow's root clock buffer drove all 16 leaf buffers, against the Liberty fanout limit of 8. The judged figures did not show it.

Cause: on the 135 um core every segment of the clock tree is shorter than the buffer distance, so the tree builder placed no buffer along it.

Fix: CTS_BUF_DISTANCE = 50, which gives 21 clock buffers and no fanout violation. The flow script also prints the flow's electrical violations, so that such a case shows.

Logic testbench file reading
----------------------------

The first logic testbench crashed vvp (segmentation fault) on any case file with two comment lines in a row, and in Verilator every line read as garbled.

Cause: a variable declared inside a ``while`` body that ``continue`` skipped twice, for vvp. Verilator's ``$sscanf`` returns -1 whenever the format ends in ``%s``.

Fix: the variable is declared at function scope, and the testbench splits each line into words and checks their digits itself, which behaves the same in Icarus and Verilator.

Mutex filter floating with both requests low
--------------------------------------------

The first onelac_mutex had an NMOS-source filter behind each NAND output and one inverter to the grant. With both requests low the filter output floated, so a grant could drift high.

Cause: in that form both filter devices are off when the two NAND outputs are equal and high.

Fix: the filter is a PMOS whose source is the other NAND output, with a minimum NMOS to ground, followed by two inverters. Both grants are driven low whenever the NAND outputs agree.

Decision latch set by dn after up fell
--------------------------------------

With up set and then falling while the enables were high, a later dn could set dec beside the held inc.

Cause: the latch's mutex released its first grant when up fell, while the set-reset latch behind it still held inc.

Fix: each request is up AND en_up AND NOT dec (dn AND en_dn AND NOT inc), so a held output blocks the other side until both enables fall.

Exact tie of the arbiters at slow_cold
--------------------------------------

In the mutex and latch testbenches the case with both requests at the same instant gave no grant within the run at slow_cold. The 5 ps cases resolved in 0.33 and 0.89 ns.

Cause: a noiseless simulation of a symmetric pair stays at its balance point, and only rounding error can push it off. The regeneration time constant is about 80 ps at ss, 0 C and 1.08 V, twice that at tt. Larger feedback devices (2u, with a 4u request device) halved it but could not break the tie.

Fix: both testbenches add seeded noise of 1 mV rms in series with each request, the kT/C of a 4 fF node, as four tones between 1.1 and 6.3 GHz. Random steps from trrandom stopped runs on the time step at the request edges, and the tones set no breakpoints. The tie now resolves in 0.72 ns (mutex) and 1.19 ns (latch) at slow_cold, and every other case keeps its outcome.

Matched delay short at fast_hot and after a restart
---------------------------------------------------

The first onelac_delay, an inverter at half of vdda behind a 1:1 copy of the window's current and a 17 x 17 um capacitor, gave D of 142, 218 and 301 ns, so its margin over the select path was 37.6 ns at fast_hot. A later version restarted 2 ns after start fell and came out 4.8 ns longer than after a rest at slow_cold, and with a 14 x 14 um capacitor one mismatch sample at fast_hot kept only 35.0 ns of margin.

Cause: the bias current spreads 2.1 times over the corners while the threshold followed only vdda. At the restart, the PMOS copy leaves triode as the capacitor resets from vdda and kicks its gate charge into the mirror node. Under mismatch the select path of one sample grows from 104 to 126 ns.

Fix: the threshold inverter is skewed (4u/0.13u PMOS over a 0.15u/8u NMOS), so that it trips near 0.70 V at slow_cold and 1.02 V at fast_hot, the mirror is 1 um long, and the capacitor is 15 x 15 um. D is 185, 241 and 294 ns, the restart error at most 1.7 ns, and the least margin 56.2 ns (fast_hot, sample 2).

Wake ring of the clockless control never counted
------------------------------------------------

In the first transistor run of the handshake control the wake delay restarted over and over, the settle count never ended, and the enables never rose.

Cause: the ring restarted through a kit delay cell fed by wake_done. The matched delay ends done within a nanosecond of start falling, and the kit's delay cell swallows a pulse that short, so the delayed copy never rose, the counter's clock never fell, and the delay was started again before its capacitor had discharged.

Fix: a rest phase, a C-element of wake_done and its own copy through four delay cells, holds wake_start low for the delay line whatever the width of wake_done. The counter counts the ends of the rest phase, the quiet watch requests the mutex during it, and the loop holds its enables low for the same line after start falls. The same run then counted four delays and armed after two quiet watches.

Kit flip-flops change state between time points
-----------------------------------------------

With the control as kit cells and the analog core, the runs stopped with "timestep too small" within 2 us, and the settle counter's flip-flops changed state with no edge on their clock or reset, in a single time point in which every storage node of the cell jumped.

Cause: at steps of 10 ns the capacitance of a flip-flop's storage nodes (about 1 fF) holds them far less than the conductance of its devices, and in the step where the matched delay trips the solver converges to the cell's other stable state. The stops in the control alone came at the floating node between two off devices of a stack.

Fix: the whole-circuit clockless testbenches run with a 1 ns maximum step, reltol 1e-4 and a 1e10 Ohm shunt on every node. The wake run then counted and armed correctly, but still stopped at a comparator edge as the ramp does (vrefl named, 1.96 us at tt); 4 us runs with gmin 1e-10, the Sparse solver, trtol 1 or trap integration stopped as well, and one with abstol 1e-13 and chgtol 1e-16 ran to its end. With those settings a run costs about 5 CPU-minutes for each microsecond simulated at tt, which puts the whole-circuit rows outside CI (signoff/pending). The same 4 us deck with the window core as its schematic ran to its end with the default abstol, so the stop depends on the extracted core.

Ramp sample stopped before its first threshold
----------------------------------------------

With the reference capacitors, ramp samples 7 and 11 stopped before their first threshold (0.066 and 11.11 us), and onelac/posts/clocked_ramp.py failed the testbench with "select bits never go high".

Cause: the resume path expected at least one completed threshold to resume from.

Fix: a run that stops before its first threshold keeps nothing and is resumed from the start with the next shorter step. Both samples then completed, with two and one resumes.

Host of the clockless rig faster than set
-----------------------------------------

The first slow-host run delivered 11 events in 12.5 us with the acknowledge set to 2 us, and only the first took 2 us.

Cause: the host's RC was charged only to the buffer's threshold when the acknowledge rose, and it fell back just below it when the request fell, so each later request started from there and reached the threshold within a few hundred ns.

Fix: a kit NMOS empties the RC while the request is low, so every acknowledge takes the whole delay.

Parked wake run too short at slow_cold
--------------------------------------

With the input parked at 0.09 V or 0.51 V, the 6 us runs at slow_cold ended before armed rose, and the testbench failed with "armed never rises".

Cause: at slow_cold the wake takes four delays of 294 ns, then a walk of 16 levels from k = 16 at about 300 ns a step, then two quiet watches, about 6.6 us after the release.

Fix: the parked runs last 10.5 us, past the row's limit of 10 us, so that a run that does not arm fails the row by its figure.

Mixed-level runs voided by the co-simulation's steps back
---------------------------------------------------------

The first signoff run of the mixed-level latency ramp at tt gave no figures: signoff voided the run on 85 lines "Error: time reversal (A->B) in Icarus Shim VPI!" in its log, although the bench's post, run by hand on the same run, found the same three events as the transistor run and a latency of 153.9 ns against 153.6 ns.

Cause: ngspice calls d_cosim after each Newton solution and before its truncation check, so Icarus has already run to a time point that ngspice then rejects; the shim cannot go back, and it prints the line whenever ngspice steps back by more than one Icarus tick. The steps back were 1.1 to 151 ps. Tolerances and step limits changed their number, but none of the settings tried removed them.

Fix: none in the design. The post of every co-simulated bench reads those lines and counts each edge into the control that falls inside a step back, where Icarus takes it late (late_inputs, a row of its own, 0 in every run so far). The rows of those benches stand in signoff/pending with a reason that starts with 'tool:', and make signoff judges them with onelac/posts/standin.py, which runs each bench's post on the same run folders.

Both grants of the offer mutex high at once
-------------------------------------------

In the first run of the arbitration testbench at tt, two of 13 cases (cases 6 and 12; in case 6 release_req reached the mutex 3.0 ps before the offer) had grant_release rise while grant_offer was still above half the supply, and the cases were judged wrong.

Cause: grant_offer clocked the register's nine flip-flops and the offer's clear delay directly, so its falling edge was slow, and at the mutex's handover the other grant rose 25 ps before it had fallen through half the supply. The mutex's own testbench loads each grant with one gate.

Fix: grant_offer drives one kit buffer (sg13g2_buf_2), whose output clocks the register and the clear delay, so the mutex drives one gate as in its own testbench.

Arbitration offsets away from the plan
--------------------------------------

The arbitration testbench plans each case's acknowledge so that release_req reaches the mutex a set offset from the offer, first from -30 to +30 ps in 5 ps steps. At reltol 1e-3 the offsets measured at the mutex ran from -35.9 to -0.7 ps; with tighter tolerances the cases after the first drop came 40 ps earlier than planned, so the sweep did not reach drops alone; with each case from its own reset, the measured steps were up to 6.1 ps at tt and 7.1 ps at fast_hot; at slow_cold every case dropped, and the direction flop missed the first step of each case.

Cause: four. At reltol 1e-3 the calibrated offset lay 9 ps from a run at reltol 1e-4, abstol 1e-13 and chgtol 1e-16 (1.2 ps at reltol 1e-4 alone). The cases followed each other without a reset, so a dropped event, one handshake fewer, left the register's parity bits inverted for every later case, and release_req then rose through the other input of its xor, 40 ps faster than in the calibration. The offset was timed where the requests cross half the supply, where the deciding mutex slows the losing request's edge, so the measured step grew where the mutex decides. And the mutex decides at another planned offset at each corner (near -6 ps at tt, -29 ps at slow_cold and +6 ps at fast_hot), while the first step came 0.4 ns after the reset was released, inside the flop's recovery time at slow_cold.

Fix: the testbench solves at reltol 1e-4 and starts each case from a reset of its own, 1.8 ns before its first step, with a step that fills the register, the raced step and one more, so every race meets the register in the calibrated state. Each request's arrival is timed at 30 % of the supply, below the NAND inputs' switching point, where the steps were 3.3 to 5.4 ps for a planned 4 ps. The sweep has six cases 3.5 ps apart after a first case at the middle offset (the first race after the operating point came 2.8 ps off the others' trend at slow_cold), and each corner sets its first planned offset (arb_lowest in signoff/clockless.toml) so that the decision lies mid-sweep.

Control-alone testbench too slow for CI
---------------------------------------

The first run of benches/control.sp at typ, eight steps with a 20 ps step limit, reltol 1e-4, abstol 1e-13 and chgtol 1e-16, had not finished after 30 minutes for 1.25 us. With a 1 ns step limit and reltol 1e-4 alone it stopped on the time step at 787 ns; with abstol and chgtol back it reached 672 ns in 30 minutes.

Cause: the transistor copy of the control costs some 250 time points for each cycle of a delay, during the wake and at each step, whatever the delay's length (a 10 ns delay cost as many points as a 30 ns one, and ideal R and C in place of the kit's as many again), and each point solves both copies; chgtol 1e-16 made the run about three times slower; without abstol 1e-13 the kit flip-flops' storage nodes stopped the solver.

Fix: three steps, which still give every interval that the comparison needs, 10 ns delay stand-ins, a 1 ns step limit, and gear integration at reltol 1e-4 and abstol 1e-13. The run at typ takes about 750 CPU-seconds.

Mixed-level whole circuit too slow for CI
-----------------------------------------

The mixed-level latency ramp cost about 40 CPU-seconds for each simulated microsecond at every corner, so sine_half alone, both halves at the three corners, would have taken some four CPU-hours.

Cause: two. ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device, which more than doubled the time points of every co-simulated run. And each step of the loop still costs about 1,240 time points at tt, with steps of 3 to 8 ps over the 3.5 ns in which the comparator output, the transistor latch and both transistor mutexes regenerate and some fifteen bridged edges of the control follow, each bridge edge a breakpoint after which the step starts again from a fraction of a picosecond.

Fix: every mixed-level testbench first set trtol to 20 (benches/clockless_rig.inc), as the clocked macro's whole-circuit benches do: the latency ramp at tt gave 154.12 ns of latency and a 245.09 ns loop cycle against 154.18 and 244.83 ns at trtol 1, in 144 CPU-seconds against 306. The control-alone testbench was set to 7 as well, as every transistor bench runs: at typ its transistor copy's intervals moved by 0.016 ns at most, in 587 CPU-seconds against 841, and slow ran too, but the run at fast stopped with "Timestep too small" at 42 ns, so that testbench keeps trtol 1. Two other attempts were run on the same ramp and not kept: 1 ns bridge edges in place of the Liberty's saved 12 % and would lose the edges that the annotation is checked with; trapezoidal integration saved 28 % and moved the latency by 2 ns. trtol 20 then failed at slow_cold (next entry), and the mixed level now sets 7. A mixed-level run still costs some 25 CPU-seconds for each step of the loop, so the whole-circuit rows run outside CI (make clockless-sweep), and signoff/pending says so.

Decision latch flipped by the solver at trtol 20
------------------------------------------------

The first mixed-level sweep, at trtol 20, gave extra and missed events on sine_half at slow_cold: on the lower half the loop stepped up at k = 7 while the input was falling past T(6), and at k = 0 it stepped down, so the level register wrapped to 31 and the loop walked back down through 28 extra events; the upper half showed the same wrong step at k = 30.

Cause: a rerun of the lower half to 14 us with the latch's inner nodes saved showed incq_b falling from 1.08 V to 0.05 V, and inc rising, within one 0.47 ns time step while grantup stayed at 0 V: nothing drove the set-reset latch, and the solver took the other stable solution of its storage node as the lower comparator's output rose slowly through 0.44 to 0.48 V beside it. At trtol 20 the truncation check passed that step. The latch alone, driven by the same slow edge at the same corner, sets dec as it should.

Fix: the mixed level runs at trtol 7, as every transistor testbench does (benches/clockless_rig.inc). The same rerun at trtol 7 stepped down to 6 at 13.727 us, as the input asks, in 274 CPU-seconds against 342 at trtol 20 with the machine as loaded.

Quiet row counted the arming handshake
--------------------------------------

The first count of edges on the control's nodes while the input was parked after armed found 21, all within 2.7 ns of armed rising at tt: the watch, its grant and the wake rest line ending the arming handshake.

Cause: the window opened on armed itself, which the handshake raises before its own last edges.

Fix: the window opens 50 ns after armed rises (onelac/posts/clockless.py) and lasts 20 us, inside a park of 21 us after the release's first 2.5 us; the same run then counted no edge on any of the 220 nodes watched.

Clockless loop stepped by supply ripple at fast_hot
---------------------------------------------------

The mixed-level ripple run at fast_hot delivered 2 extra events: with the input parked at T(15.5), the loop stepped down to 15 at 2.055 us and came back up with the input's ramp. tt and slow_cold met the row.

Cause: not yet found. The lower comparator's output rises some 50 ns after a rising edge of the 1 MHz ripple on vdda (at 2.0005 us), half an LSB from its threshold, and the continuous-time latch takes it at once. Two diagnostic runs of the same bench at fast_hot ruled out settling after the wake: with the ramp started 10 us after the release it trips on the same edge, and with the ripple held off until 6 us it trips on the first rising edge after it. The clocked macro's comparators, parked at T(15.5) on the same ripple at fast_hot, do not trip. Around the comparators the clockless core differs from the clocked one by its two matched delays, which draw copies of the window's bias current, and by the decision latch on up and dn.

Fix: none yet; clockless_ripple_extra at fast_hot stands in signoff/pending with its figure.
