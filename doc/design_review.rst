Design review
=============

The plan was reviewed before design work by reviewers who took no part in it, and a second time later from the specification and the plan alone. Each finding below gives the failing case, its severity, the fix that is now in the design, and the test or run that covers it. Where a part is not built yet, the run that will cover it is named and the part stands in signoff/pending.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The wake sequence swallows the first crossings when the stimulus starts at the release (6 to 8 missed events in sine_half).
     - serious
     - Every testbench parks its input mid-step and starts the stimulus 10 us after the release. The ideal list starts there, from the parked level.
     - every whole-circuit testbench (sine_half, sine_full, ramp, ripple)
   * - 2
     - A fixed 0 to 1 us match window scores a correct macro wrong where the source moves slowly (T(31) in sine_half).
     - serious
     - In-order alignment by level and direction, with an acceptance window from half an LSB before the level to half an LSB past it (or the turn), plus 620 ns and one timer period.
     - tests/test_events.py, the T(31) cases with the threshold shifted 5 mV each way
   * - 3
     - A power-down switch at the top of the string pulls T(31) 2.3 mV low and barely conducts at slow_cold.
     - serious
     - A short NMOS switch at the vrefl end, 20 um wide.
     - the tree testbench (tap0_error_mv, tap31_error_mv) and the ramp's threshold_error_mv
   * - 4
     - About 26 static gates on vdda leak 0.24 to 1 uA at 100 C in power-down.
     - serious
     - Every gate on vdda sits behind a minimum PMOS header that pd turns off.
     - the powerdown testbench at fast_hot, with the vdda, vrefh and vrefl currents printed apart
   * - 5
     - At 1 uA per input device the comparator delay reaches 205 ns and the ramp lag 1 mV.
     - serious
     - 2 uA per input device, a delay budget of 200 ns and a lag budget of 0.63 mV.
     - the window testbench (delay_up_ns, delay_dn_ns, delay_slow_ns, offset_mv)
   * - 6
     - The binary search can leave a falling input one level off, so the wake result depends on the clock phase.
     - moderate
     - The wake testbench starts its ideal list at armed from the loaded k, and counts an illegal load as a wrong event.
     - the wake testbench (first_event_us, wrong_events)
   * - 7
     - An input beyond either end never arms, because the clamped comparator stays high.
     - moderate
     - The quiet test ignores dn at k = 0 and up at k = 31.
     - the ramp testbench, parked below T(0); the logic testbench cases parked_below and parked_above
   * - 8
     - A ramp that turns exactly at T(0) never measures the (0, down) threshold of some samples.
     - moderate
     - The ramp runs from 0.0875 V to 0.5 V and back, and parks at 0.0875 V.
     - the ramp testbench
   * - 9
     - The 16-bit time stamp wraps every 8.19 ms without a marker.
     - moderate
     - A wrap event (ev_wrap) each time the counter wraps while armed.
     - the logic testbench cases stamp_wrap and stamp_wrap_step
   * - 10
     - The 16-sample ramp dominates the transistor time of CI.
     - moderate
     - Planted circuit faults aim at short testbenches, never at the ramp. The tree fault was first caught by sine_half about the lower peak, and is now caught by the DC tap testbench (tree_select_error) in seconds. The bias fault is caught by the window testbench (window_delay_up) and moves the model's comparator delays. The CPU time of each testbench is recorded in the README. One ramp run with the logic took 481 s, over the 6 minutes at which the plan would drive the tree selects from testbench steps, which finding 11 then did.
     - the README's CPU table; the planted faults in signoff/onelac.toml

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The lower half of the range is required only at tt, while the PMOS pair's headroom near 0.094 V at fast_hot is about 0.15 V against 0.13 V needed.
     - serious
     - The half period about the lower peak runs at both extreme corners, beside the whole period at tt, and the comparator delay is held at 0.1 V. The load devices are 10u/10u, so their Vgs stays near 0.21 V at fast_hot. An operating-point run of the onelac_window schematic at fast_hot, outside CI, gave the pair 0.147 V of Vsd at vin = 0.09 V.
     - the project rows sine_low_missed, sine_low_extra and window_delay_bottom
   * - 2
     - The ripple and wake rows pass when events are missing or a false event comes first.
     - serious
     - Project rows hold ripple.missed_events and wake.wrong_events at zero at every corner.
     - the project rows ripple_missed and wake_wrong
   * - 3
     - The 1 MHz ripple is locked to the clock, so its disturbance is sampled at four phases only.
     - moderate
     - The ripple testbench is repeated with the slow square wave's period 6.25 ns longer than 1 us, so that its edges walk across the whole clock period in 6.25 ns steps during the run.
     - the project rows ripple_sweep_extra and ripple_sweep_missed
   * - 4
     - pd_ana from vddd leaves the vdda headers at Vsg = 0.18 V with vddd at 1.08 V and vdda at 1.26 V.
     - serious
     - A cross-coupled level shifter (onelac_pdshift), not behind a header, drives every pd input of the core from vdda.
     - the project row powerdown_low_vddd (fast_hot, vddd 1.08 V)
   * - 5
     - A power-down request that falls inside a clock edge's setup window can leave a one-hot sequencer in no state.
     - serious
     - pd passes a two-flop synchroniser, and the state register is binary with a default branch to OFF. The two cycles are in the wake time (6.0 us to armed).
     - the wake testbench; the logic testbench case power_down

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - One ramp sample took 8 to 25 CPU-minutes with the clock and the logic running, and the whole CI run took 525 CPU-minutes on another machine.
     - serious
     - The threshold ramp drives the tree selects from the testbench, with no clock or logic, each comparator judged at its own threshold. The co-simulated testbenches set the truncation-error tolerance to 20, as the ramp does, where XSPICE would cut it to 1, and the clock's 1 ns edges are smooth, so they set no breakpoints. The CPU time of each testbench is recorded in the README.
     - the ramp testbench (threshold row, 16 samples); the CI run recorded in the README
   * - 12
     - After a select edge the synchroniser samples 250 ns later, while the block rows allowed 150 ns of tree settling plus 160 ns of comparator recovery.
     - serious
     - A testbench of the string, both trees and the window together steps the selects by one level with the input half an LSB from the new threshold, over nine steps at mid-scale and near both ends.
     - the project rows select_settle and select_errors, every corner, extracted core
   * - 13
     - The window testbench took an ideal 1 uA bias, and the start-up testbench loaded the bias with a 2u/2u stand-in.
     - moderate
     - The window testbench is fed by onelac_bias, and the start-up testbench loads onelac_bias with onelac_window itself.
     - the window rows and bias_startup, every corner
   * - 14
     - Power-down was measured only from a cold start, with every node at zero.
     - moderate
     - The powerdown testbench wakes the macro, lets it run armed, asserts the request and then takes the currents. The cold start is run again in the same deck as a second figure.
     - powerdown and powerdown_low_vddd (after a run), powerdown_cold and powerdown_cold_low_vddd
   * - 15
     - The window, bias and level-shifter schematics were grids of devices joined only by labels.
     - moderate
     - The three schematics are redrawn with wires, signal flow left to right and supplies at top and bottom. Their netlists were compared line by line with the earlier ones and are equal.
     - the netlists written by ``make netlists``
   * - 16
     - Each select edge kicks the input through the input pair's gate capacitance, by about 13 mV for 3 ns with a 1 kOhm source.
     - moderate
     - The datasheet gives the kickback and the highest source impedance at which sine_half still passes. Over the half periods the worst kick is -24.0 mV at fast_hot, at multi-bit steps (k 8 to 7, 17 to 16), and it settles within 0.5 mV in 14 ns. Every sine_half run below 300 kOhm that ran passed, and the first failure was at 300 kOhm (fast_hot, upper half).
     - `make kickback` (results/kickback.md) and `make source` (results/source_impedance.md), outside CI

Review of the finished specification
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Every solver stop of the ramp named node vrefh, which had only junction capacitance. sine_half with 4 mismatch samples at slow_cold stopped in sample 2.
     - moderate
     - Three 67 x 67 um kit MIM capacitors (20.2 pF) on each reference inside the macro. The worst excursion at a select edge falls from 2.46 to 0.59 mV on vrefh and from 10.78 to 1.09 mV on vrefl at tt. The stops are not cured: ngspice names the first node of the deck that is not a source (swapping the two reference sources moves the name to vrefl), and every stop follows a step in which a comparator output starts to switch. Three recorded attempts (wire loads on up and dn, 50 fF on the output stages' supply, solver settings) moved the stops without removing them, so the ramp keeps its resume path (doc/failures.rst).
     - select (vrefh_kick_mv and vrefl_kick_mv); ramp (resumed_runs)

Review of the second phase plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The clamps spin or lock the clockless loop: below T(0) the lower comparator stays high for 8 us of each period.
     - serious
     - onelac_hctrl holds en_dn low at k = 0 and en_up low at k = 31, and its quiet watch waits behind the same enables, so an input beyond either end still arms.
     - clockless_sine_half both halves and clockless_park at 0.09 V and 0.51 V in sweeps/clockless.toml, outside CI; results/clockless.md lists the runs made, and the rest stand in signoff/pending
   * - 19
     - A delay from a copy of the bias current cannot meet its window at every corner.
     - serious
     - The matched delay's threshold inverter is skewed (4u/0.13u PMOS over a 0.15u/8u NMOS), so that it trips higher where the current is higher. D is 185, 241 and 294 ns at fast_hot, tt and slow_cold, a spread of 1.59 against the bias current's 2.1.
     - delay_margin at every corner and delay_margin_mismatch (4 samples at fast_hot), delay_max, delay_restart; the planted fault delay_cap_third
   * - 20
     - Loading or dropping an event was an unarbitrated choice, so a late acknowledge could load mixed bits.
     - serious
     - onelac_mutex decides between the loop's offer and the host's release. The output register keeps parity bits of loads, releases and acknowledges, so every handshake changes one bit.
     - mutex_both, mutex_unresolved and mutex_resolve at every corner; the acknowledge swept across the step edge has no bench yet (signoff/pending)
   * - 21
     - The lost-event flag was not bundled with an event, so a gap could pass unflagged.
     - serious
     - A sticky flag is set by every offer that finds the register full and is loaded into ev_lost with the next delivered event.
     - clockless_slowhost in sweeps/clockless.toml, outside CI: a host that acknowledges 2 us late on the rising quarter period of the 20 kHz sine, every gap checked against ev_lost by onelac/posts/clockless.py; results/clockless.md lists the runs made
   * - 22
     - The quiet-current limit was below the cells' leakage.
     - moderate
     - Quiet is judged by edges on the control nodes and by the vddd current against the Liberty leakage sum of the cells.
     - the quiet bench is not built yet (signoff/pending); the kit's fast Liberty is characterised at -40 C, so the leakage bound at 100 C is still to be chosen
   * - 23
     - The clockless flow row could not run, and would pass with nothing timed.
     - moderate
     - onelac_hctrl is kit cells only, each C-element a majority gate of kit cells; the latch, the mutex and the delay are analog cells of the core.
     - the flow row comes with the clockless logic testbench and model (signoff/pending)

Review of the clockless work
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The clockless whole circuit cannot be verified in CI as simulated: with the control as 1300 kit-cell transistors the 7.5 us latency ramp costs 16 to 18 CPU-minutes, and the rows at every corner some 25 CPU-hours.
     - serious
     - The mixed level: the control as its synthesised netlist in Icarus with the delays of the corner's Liberty (onelac/writers/clockless_delays.py, spice/onelac_clockless_mixed.spice), everything else transistors, each input of the control loaded with its cells' Liberty pin capacitance. The latency ramp costs about 40 CPU-seconds per simulated microsecond at each corner, against 146 at the transistor level.
     - every whole-circuit row at the mixed level at every corner it names, outside CI because none fits its budget (make clockless-sweep, results/clockless_mixed.md); the transistor runs of the latency ramp and the wake at three corners and of the slow host and the quiet park at tt beside the mixed level (make clockless, results/clockless.md); the control alone against its transistor cells (finding 30)
   * - 25
     - The quiet-current limit had no bound at fast_hot, as the kit's only fast Liberty is characterised at -40 C.
     - moderate
     - The quiet row is the edge count; the transistor control's vddd current is printed beside the slow and fast leakage sums.
     - make clockless: the quiet control's vddd current at tt beside the typical, slow and fast Liberty leakage sums (results/clockless.md)
   * - 26
     - The event register's bundling margin, one delay cell between the level change and grant_offer, was not constrained.
     - moderate
     - Every flip-flop of the annotated netlist has a setup, hold and recovery monitor from the corner's Liberty that fails the run (benches/timing_check.v), and the arbitration bench measures setup and hold of every grant-clocked flop on transistor waveforms with the lead of the level and of full over grant_offer.
     - clockless_latency_timing and control_timing_faults; arbitration_setup_hold at every corner, which prints level_lead_ps and full_lead_ps; the flow's data check comes with the clockless flow row (signoff/pending)
   * - 27
     - The clockless variant has no power figure.
     - moderate
     - A mixed-level power row on one period of the full-scale 10 kHz sine at tt (clockless_power, 60 uW, stretch 30 uW), and the control's vddd energy per event from the transistor-level latency ramp, less the mixed level's on the same stimulus.
     - clockless_power in make clockless-sweep (results/clockless_mixed.md); the energy per event in make clockless (results/clockless.md)
   * - 28
     - The supplies' crossing (vdda 1.14 V, vddd 1.32 V at fast_hot) is not run for the clockless cells.
     - moderate
     - The clockless block benches and the mixed-level sine_half join make crossings.
     - make crossings: the clockless block benches and the mixed-level sine_half, both halves, at fast_hot with vdda 1.14 V and vddd 1.32 V (sweeps/crossings_clockless.toml, results/crossings_clockless.md)
   * - 29
     - The output register's sub-nanosecond races pass at the mixed level whatever their margin, and after a release full settles about 0.1 ns after grant_offer can rise.
     - serious
     - The netlist writer puts a Liberty monitor beside every flop; d_cosim's output delay is 1 ps; OpenSTA sees the selects' wire loads (flow/hctrl_loads.tcl). The release race is mended in rtl/onelac_hreg.sv: the release request is withdrawn only after a delay cell that follows full and the load multiplexers, so the next offer cannot be granted before full has settled; grant_offer drives one kit buffer whose output clocks the register, so the mutex drives one gate as in its own bench.
     - tests/test_hdelay.py (paths against OpenSTA at each corner, a monitor firing, a missing or garbled Liberty or delay file); arbitration_wrong, arbitration_setup_hold at every corner
   * - 30
     - The transistor cross-check could not fail on the control: the control is a few ns of intervals of hundreds, inside the tolerances.
     - serious
     - The control alone, as the kit's transistor cells and as the annotated netlist, at each Liberty's own process, supply and temperature, with its intervals compared edge by edge within 10% (benches/control.sp, onelac/posts/clockless_control.py).
     - control_interval_error at typ in CI (signoff/hctrl.toml); make clockless at typ, slow and fast (results/clockless.md)
   * - 31
     - The mixed-level rows do not fit CI as listed.
     - serious
     - The mixed level's rate is measured first at each corner; the rows are placed into CI in the plan's order until the budget is spent, the rest in a recorded make target. Measured, a mixed-level run costs some 25 CPU-seconds for each step of the loop, so sine_half alone, the first in the order, would take about 100 CPU-minutes at the three corners, and no row fits beside the clocked macro: every row runs in make clockless-sweep, and CI runs the mixed-level latency ramp at tt as the planted timing fault's check.
     - the rate: results/clockless_mixed.md, each run's CPU time; the placing: README, Clockless variant; clockless_rows_outside_ci in signoff/pending
   * - 32
     - Two co-simulated controls cannot share one ngspice run as two d_cosim instances, as the shims keep state in static variables.
     - serious
     - One co-simulated top that holds both controls, with one input and one output vector.
     - the second channel's issue (onelac_dual in signoff/pending)
   * - 33
     - The whole-circuit arbitration sweep can hang on an exact tie and does not step 5 ps at the mutex.
     - moderate
     - The mixed-level rig adds the block benches' seeded noise to the latch's and both mutexes' requests (spice/onelac_clockless_mixed.spice); the sweep is a short transistor bench of the offer mutex with the output register's cells (benches/arbitration.sp), offset at the mutex itself, each case from its own reset.
     - arbitration_wrong, arbitration_span, arbitration_gaps and arbitration_setup_hold at every corner in CI
