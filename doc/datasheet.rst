ONELAC datasheet
================

ONELAC is a 5-bit level-crossing ADC hard macro in IHP SG13G2. It watches an analog input between 0.1 V and 0.5 V and reports an event, with the level crossed, the direction and a 16-bit time stamp, each time the input crosses one of 32 levels 12.5 mV apart. Between crossings nothing downstream switches, so the host can sleep while the sensor is quiet. The macro runs from a 1.2 V analog supply and an 8 MHz timer clock, over 0 to 100 C.

Every figure below names the run that made it and says whether it comes from the model, the schematic or the extracted layout. "CI run" is the clean-clone run of `.ci/run` that the README's results name, in which `signoff run signoff/onelac.toml` ran every testbench at tt, slow_cold and fast_hot. "Extracted" means that the window core (both comparators and their bias mirror) is the capacitance-only extraction of its drawn layout, while the string, the trees, the bias generator and the level shifter are schematics with estimated wire loads. No part of the string or the trees is drawn yet.

Design
------

The converter is a tracking loop. A string of 32 rppd segments between the references vrefh (0.5 V) and vrefl (0.1 V) gives the taps T(j) = 0.1 V + j x 12.5 mV, j = 0 to 32. The level register k holds the last level crossed. One transmission-gate tree selects T(k+1) for the upper comparator and a second one selects T(k-1) for the lower comparator, so the input sits inside a window two LSB wide around T(k). When the input leaves the window, the logic steps k by one, emits the event and moves the window by one tap. The one-LSB step is the only hysteresis.

Both comparators are continuous-time, so a crossing is seen when it happens and its time is quantised only by the timer. Each is a PMOS-input pair in weak inversion with an NMOS mirror load, a common-source second stage and an inverter. A beta-multiplier generates their bias. The control logic (rtl/onelac_ctrl.sv) synchronises both comparator outputs through two flip-flops, ignores them for three clock cycles after every step, clamps k at 0 and 31, stamps each event with a free-running counter and sequences the wake-up from power-down.

A full-scale sine whose peaks sit mid-step between levels kmin and kmax gives exactly 2(kmax - kmin) events a period, and the full-scale test sine from 0.09375 V to 0.49375 V gives 62.

.. image:: sine_full.png
   :alt: Full-scale 10 kHz sine at tt, source and reported level

The plot shows one period of the full-scale 10 kHz sine at tt on the extracted core (`make demo` at commit bcece7f). The reported level follows the source one LSB behind and stops at T(31) and T(0), where the clamps hold it.

Pins
----

The macro is the analog core onelac_analog with the control logic onelac_ctrl. You connect the pins below. The selects and the power-down between the two parts are internal.

=========== ========= ====== ====================================================================
Pin         Direction Width  Function
=========== ========= ====== ====================================================================
vin         in        1      analog input, 0.1 to 0.5 V
vrefh       in        1      upper reference, 0.5 V
vrefl       in        1      lower reference, 0.1 V
vdda        supply    1      analog supply, 1.2 V
vddd        supply    1      logic supply
vssa        supply    1      ground
clk         in        1      8 MHz timer clock
rst_n       in        1      asynchronous reset, active low, released synchronously
pd          in        1      power-down request, asynchronous (1 = off); keep 1 until vdda is up
ev_valid    out       1      one-cycle strobe per event
ev_up       out       1      direction of a level event (1 = up)
ev_level    out       5      level k after the event
ev_time     out       16     time stamp, in timer periods
ev_wrap     out       1      the event marks a wrap of the time stamp, with no level change
armed       out       1      events enabled
=========== ========= ====== ====================================================================

Read the event fields only while ev_valid is asserted. rtl/README.md describes the logic's states and its co-simulation wrapper.

Operating conditions
--------------------

========================= ======= ======= ======= ====== =================================================
Parameter                 Min     Typ     Max     Unit   Note
========================= ======= ======= ======= ====== =================================================
Analog supply vdda        1.14    1.2     1.26    V
Logic supply vddd         1.08    1.2     1.32    V      as the corners run it
Temperature               0       27      100     C
vrefh                             0.5             V      source of 200 Ohm or less
vrefl                             0.1             V      source of 200 Ohm or less
Input range               0.1             0.5     V      beyond it, k clamps at 0 or 31
Input source resistance           1       10      kOhm   see Input source
Clock                             8               MHz    see Timing
Input slope, tracked                      25      mV/us  one LSB every four cycles
========================= ======= ======= ======= ====== =================================================

The corners are tt (typical, 1.2 V, 27 C), slow_cold (slow devices, slow resistors and capacitors, vdda 1.14 V, vddd 1.08 V, 0 C) and fast_hot (fast devices, fast resistors and capacitors, vdda 1.26 V, vddd 1.32 V, 100 C). The crossings of these ranges (slow and cold with fast passives, fast and hot at low supplies, fast and hot with slow passives) were run outside CI (results/crossings.md), and every row held there.

Electrical characteristics
--------------------------

Unless a row says otherwise, Min and Max are the extreme values over the three corners and Typ is tt.

.. list-table::
   :header-rows: 1
   :widths: 34 22 8 8 8 8 30

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Levels
     -
     -
     - 32
     -
     -
     - design
   * - LSB
     - vrefh - vrefl = 0.4 V
     -
     - 12.5
     -
     - mV
     - design
   * - Threshold error, worst of the 62 thresholds of a sample
     - slow ramp (3.125 mV/us), untrimmed, with mismatch
     -
     - 1.21 (mean)
     - 2.49
     - mV
     - `make mismatch`, 64 samples at tt and 16 at each extreme, extracted
   * - Tap voltage against ideal, worst tap
     - references through 200 Ohm, every code of both trees
     - 0.44
     - 0.47
     - 1.03
     - mV
     - taps testbench, CI run, schematic
   * - Tree output against the selected tap
     - DC, every code of both trees
     - 0.6
     - 3.8
     - 53
     - uV
     - taps testbench, CI run, schematic
   * - Static threshold against the tap, upper comparator
     - mid-scale (T(16)), tree included
     - -0.09
     - -0.09
     - -0.07
     - mV
     - model testbench, CI run, extracted
   * - Static threshold against the tap, lower comparator
     - mid-scale (T(15)), tree included
     - 0.08
     - 0.11
     - 0.33
     - mV
     - model testbench, CI run, extracted
   * - Threshold shift with vdda, magnitude
     - window core alone, thresholds from ideal sources, mid-scale, vdda +-25 mV, either comparator; the taps' own shift not included
     - 0.01
     - 0.39
     - 0.39
     - mV/V
     - model testbench, CI run, extracted
   * - Comparator delay, upper
     - 12.57 mV/us through T(16)
     - 117
     - 145
     - 168
     - ns
     - window testbench, CI run, extracted
   * - Comparator delay, lower
     - 12.57 mV/us through T(15)
     - 91
     - 103
     - 124
     - ns
     - window testbench, CI run, extracted
   * - Comparator recovery
     - threshold steps one LSB away
     - 97
     - 111
     - 129
     - ns
     - window testbench, CI run, extracted
   * - Select edge to both outputs correct
     - worst of nine one-level steps
     - 104
     - 123
     - 160
     - ns
     - select testbench, CI run, extracted
   * - Input-referred noise, upper comparator
     - 1 Hz to 1/(2 x delay), 1 kOhm source
     - 85
     - 94
     - 117
     - uV rms
     - `make noise`, extracted, estimate
   * - Input-referred noise, lower comparator
     - as above
     - 165
     - 173
     - 236
     - uV rms
     - `make noise`, extracted, estimate
   * - Active power, vdda plus vrefh
     - full-scale 10 kHz sine, one period
     -
     - 24.0
     -
     - uW
     - sine_full testbench at tt only, CI run, extracted
   * - Window and bias supply current
     - active, input parked
     - 12.1
     - 18.3
     - 32.3
     - uA
     - window testbench, CI run, extracted
   * - Power-down current, vdda plus both references
     - pd asserted after a run
     -
     -
     - 0.105
     - uA
     - powerdown testbench at fast_hot (1.26 V, 100 C) only, CI run, extracted
   * - Bias start-up to within 2%
     - from zero current
     - 0.05
     - 0.13
     - 0.15
     - us
     - bias_startup testbench, CI run, schematic

At fast_hot the worst tap error lies near tap 9, and the tap voltages move by up to 0.12 mV as the codes of the trees change. At fast_hot the power-down current splits into 71 nA from vdda, 31 nA from vrefh and 3 nA from vrefl (the powerdown testbench prints each path). The window and bias current rises with the bias generator's current, which follows the rppd resistor of the beta multiplier over the corners (0.85, 1.10 and 1.60 uA into the window mirror at slow_cold, tt and fast_hot).

.. image:: threshold_error.png
   :alt: Threshold error against level over the mismatch run

The plot gives the mean and sigma of each threshold's error over the mismatch run (results/mismatch_thresholds.csv, from `make mismatch` at commit dbb5c96, extracted core), and `make plots` draws it. The up thresholds sit about 0.8 mV high and the down thresholds near zero at tt, because each comparator fires one delay after its crossing on the 3.125 mV/us ramp. The fast_hot thresholds sit about 0.5 mV higher at mid-scale, where the string's taps are highest against the 200 Ohm references.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 24 8 8 8 8 30

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Crossing to ev_valid
     - full-scale 10 kHz sine, worst event of a half period
     -
     - 0.53
     - 0.57
     - us
     - sine_half testbench, CI run, extracted
   * - Crossing to ev_valid, with mismatch
     - as above, four samples at tt
     -
     -
     - 0.68
     - us
     - sine_half testbench, CI run, extracted
   * - Steps of k
     - one step, then 3 cycles blanked
     -
     -
     - 1 per 500
     - ns
     - design (logic)
   * - Input slope tracked without lag
     -
     -
     -
     - 25
     - mV/us
     - design (logic)
   * - pd released to armed
     - 8 MHz clock
     -
     - 6.07
     -
     - us
     - powerdown testbench at fast_hot, CI run
   * - pd released to the first correct event
     - input falling 0.5 LSB/us from above level 24
     - 7.32
     - 7.45
     - 7.45
     - us
     - wake testbench, CI run, extracted
   * - Time stamp resolution
     -
     -
     - 125
     -
     - ns
     - design (logic)
   * - Time stamp wrap
     -
     -
     - 8.192
     -
     - ms
     - design (logic)

The latency of an event depends on where the crossing falls in the clock period. The comparator fires one delay after the crossing, the first synchroniser stage samples its output at the next rising edge, and the event is registered two edges later, so an event leaves the logic between the comparator delay plus 2 cycles and the delay plus 3 cycles after the crossing. The time stamp is the counter's value at the step, so the host should subtract the typical latency from it to place the crossing.

After every step the logic ignores both comparators for 3 cycles (375 ns), so k can change at most once every 500 ns. The synchroniser samples the comparators 250 ns after the select edge, which the select settling (at most 160 ns over the corners) must fit in, so do not run the clock faster than 8 MHz. That is twice the fastest slope of the full-scale 10 kHz sine. An input that moves faster falls behind and catches up one step every 500 ns, with each event stamped late.

Power-down and wake-up
----------------------

With pd asserted the bias generator, both comparators, the string and the select buffers are off, and both comparator outputs are held low. After pd falls, the logic waits 20 cycles for the bias to settle, finds the input's level by a 5-step binary search on the upper comparator (4 cycles a step), and then waits until both synchronised comparator outputs stay low for three unblanked cycles. armed then rises, 48 cycles (6.0 us) after pd falls. An input that moved during the search gives no catch-up event. The level that the search loads is not reported until the first event, whose ev_level and ev_up give it.

Keep pd asserted until vdda is within its range. The wake-up sequence starts as soon as pd is low after reset, whether or not the analog core is powered: if the logic supply is up, reset released and pd low while vdda is still coming up, the search runs on unpowered comparators and loads a wrong level, and once vdda arrives the loop steps to the input's level and reports each step as an event, though the input crossed no level. Nothing flags these events.

The time stamp runs from reset, also in power-down. Each time it wraps (every 8.19 ms) the logic emits a wrap event (ev_wrap = 1, ev_up = 0, ev_level = k, ev_time = 0), so that you can measure quiet gaps longer than the counter. If a level event falls on the wrap cycle, the level event comes first and the wrap event follows one cycle later with ev_time = 1.

Input source and kickback
-------------------------

Each select edge kicks the input through the gate capacitance of the comparators' input pairs. With the 1 kOhm source of the testbenches, vin leaves the source by up to -24 mV and +5.6 mV at a select edge and is back within 0.5 mV in 14 ns or less, far inside the 250 ns before the synchroniser samples (`make kickback`, results/kickback.md, sine_half at each corner and both halves, extracted). The largest kicks come at steps that change several select bits at once (k from 8 to 7, or from 17 to 16).

Every figure of this section, the kicks, their settling and the source-resistance limits below, was simulated with the selects driven by the testbenches' co-simulation bridges, with 1 ns edges through 2 kOhm. In the macro the kit cells of the synthesised control drive them; their edges are faster, and a faster edge kicks harder, so expect a larger kick at vin than the table gives.

.. list-table:: Kickback at a select edge, 1 kOhm source
   :header-rows: 1

   * - Corner
     - Largest negative (mV)
     - Largest positive (mV)
     - Longest settling to 0.5 mV (ns)
   * - tt
     - -21.0
     - +5.3
     - 12.3
   * - slow_cold
     - -15.0
     - +4.0
     - 13.6
   * - fast_hot
     - -24.0
     - +5.6
     - 12.4

A higher source resistance gives a larger and longer kick. `make source` (results/source_impedance.md) ran sine_half at slow_cold and fast_hot, both halves, with the source swept from 1 kOhm to 1 MOhm and refined twice. Every run below 300 kOhm that ran passed with no missed and no extra event, and the first failure was at 300 kOhm (fast_hot, upper half), where the input had not recovered from a kick when the comparator was sampled. At slow_cold the runs at 100, 300 and 311 kOhm stopped with "timestep too small" during the wake sequence and count neither way, so that corner is shown to pass at 96.5 and 210 kOhm and to fail at 459 kOhm.

.. list-table:: Highest source resistance at which sine_half passes
   :header-rows: 1

   * - Corner
     - Half
     - Highest pass (kOhm)
     - Lowest failure (kOhm)
   * - slow_cold
     - lower
     - 210
     - 459
   * - slow_cold
     - upper
     - 210
     - 459
   * - fast_hot
     - lower
     - 585
     - 669
   * - fast_hot
     - upper
     - 266
     - 300

Passing sine_half is not the same as keeping the threshold accuracy. At 10 kOhm the kick takes about 45 ns to settle within 1 mV, and at 30 kOhm about 200 ns, which nearly fills the 250 ns before the sample. Drive vin from 10 kOhm or less, or buffer it, to keep the threshold figures of this datasheet, which were all simulated with 1 kOhm.

Noise
-----

The noise of each comparator comes from .noise at its trip point, with the input through 1 kOhm, both trees on the mid-scale window, and the noise of the source, the string, the trees and the bias included (`make noise`, results/noise.md, extracted core). It is integrated from 1 Hz to 1/(2 td), where td is the comparator's delay on a 12.57 mV/us ramp. The lower comparator shows about twice the noise of the upper one. These runs do not separate the cause.

.. list-table::
   :header-rows: 1

   * - Corner
     - Upper comparator (uV rms)
     - Lower comparator (uV rms)
     - Band, upper and lower (MHz)
   * - tt
     - 94
     - 173
     - 3.3, 4.4
   * - slow_cold
     - 85
     - 165
     - 2.8, 3.7
   * - fast_hot
     - 117
     - 236
     - 4.1, 5.0

ngspice has no transient noise, so the chance of a false event is an estimate. Take the noise as Gaussian and the comparator as making 1/td independent decisions a second. An input half an LSB (6.25 mV) from a threshold is then crossed by noise alone with a chance of about 1e-148 a second at the worst (the lower comparator at fast_hot), and one LSB away of about 1e-605. Noise alone therefore gives no false event. The worst case that counts is half an LSB, because an event within half an LSB of a threshold is accepted as that crossing.

The event model
---------------

onelac/lib/model.py predicts the events of the macro from its source waveform. You use it for records too long for transistor simulation, such as long spectra, and to see what a slower or faster input does. It holds:

- the 33 tap voltages, from a DC run of the string and both trees,
- each comparator's static threshold against its tap at the bottom, middle and top of the range, interpolated between them,
- each comparator's delay against the input slope (3.125 to 25 mV/us, interpolated in log slope), and its recovery after a one-LSB step of its threshold,
- the shift of each threshold with vdda, from the same DC runs of the window core alone at vdda 25 mV high and low, with its thresholds from ideal sources; the taps' own shift with vdda is not included,
- a cycle model of the control logic (two-flop synchronisers, three cycles of blanking, one step at a time, the clamps, the wake sequence, the time stamp and its wrap), clocked at 8 MHz.

Each comparator's output changes one delay after its input crosses its threshold, or one recovery delay after its threshold steps, and the logic samples it at the clock edges. The model reads its parameters from a JSON file that the model testbench writes at each corner (model_parameters.json in the run folder). A missing or garbled file is rejected.

To run it on your own waveform:

.. code-block:: python

   import numpy as np
   from onelac import model

   params = model.Parameters.load("model_parameters.json")
   start = 10.5e-6
   source = lambda t: 0.29375 + 0.15 * np.sin(2 * np.pi * 2e3 * np.clip(t - start, 0, None))
   run = model.simulate(source, params, stop=start + 1e-3)
   for event in run.events:
       print(event.stamp, "up" if event.up else "down", event.level)

simulate releases reset at 0.2 us and power-down at 0.5 us, as the testbenches do, so the first 6 us are the wake-up. Park the input mid-step until the stimulus starts, as the testbenches do, or the search and the first step can differ from a slow real input by one level. A reset pulse between two clock edges is not modelled, because the model samples rst_n at the edges.

The model testbench (`python3 -m onelac.posts.clocked_model`, the model testbench of sign-off) makes its own block runs at each corner: benches/taps.sp for the taps and the trees, and benches/model_window.sp for the window core (extracted) fed by the bias generator, with DC sweeps for the static thresholds and four ramps for the delays. It fits the model, runs the whole circuit on the 50 us two-tone input (0.29375 V plus 100 mV at 7 kHz and 90 mV at 11 kHz, from 10 us after the release), runs the model on the same input, and aligns the two event lists in order by level and direction.

.. list-table:: Model parameters and agreement, CI run
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Worst tap against ideal, trees on code 0 (mV)
     - 0.47
     - 0.44
     - 0.91
   * - Upper comparator, static threshold against T(16) (mV)
     - -0.09
     - -0.07
     - -0.08
   * - Lower comparator, static threshold against T(15) (mV)
     - +0.11
     - +0.08
     - +0.33
   * - Upper comparator delay at 12.5 mV/us (ns)
     - 153
     - 174
     - 133
   * - Lower comparator delay at 12.5 mV/us (ns)
     - 112
     - 130
     - 107
   * - Recovery, worse comparator (ns)
     - 119
     - 142
     - 102
   * - Threshold shift with vdda, upper and lower, window core alone with ideal thresholds, taps' own shift not included (mV/V)
     - +0.37, -0.39
     - +0.01, -0.01
     - +0.27, -0.29
   * - Two-tone events, transistors and model
     - 23, 23
     - 23, 23
     - 23, 23
   * - Count error (events, limit 1)
     - 0
     - 0
     - 0
   * - Worst time-stamp difference (timer periods, limit 2)
     - 0
     - 1
     - 0
   * - SNDR, 1 kHz full-scale sine, model (dB, stretch goal 40)
     - 64.8
     - 68.9
     - 52.3

The delays in this table are the model's own fit, from ramps that start at the static threshold, so they differ by a few nanoseconds from the window testbench's figures in the electrical table.

The SNDR is the model's alone. The model runs a 1 kHz full-scale sine for 5.5 periods, places each event at its time stamp and at the nominal level T(k) that it reports, joins the points with a natural cubic spline, samples it at 1 MHz over four whole periods, and fits a sine at 1 kHz. Noise and distortion are everything that the fit leaves. A host that reconstructs your signal in the same way gets the same figure, as long as the signal crosses many levels a period. The tap errors and the comparator offsets both count, because the host sees only the nominal levels. fast_hot, with the largest tap errors and offsets, gives the lowest figure.

.. image:: model_spectrum.png
   :alt: Spectrum of the reconstructed 1 kHz sine, model at tt

The plot is the spectrum of the reconstructed sine at tt (`make plots`, from the model parameters of the CI run). An ideal model (exact taps, no offsets, 150 ns delays) gives 67.2 dB, so most of the error at tt comes from the quantised time stamps and the reconstruction, not from the circuit.

Control logic implementation
----------------------------

The control logic is taken through the PDK's stock OpenROAD flow for sg13g2_stdcell at 8 MHz by `python3 -m onelac.posts.clocked_flow` (the flow testbench in sign-off, or `make flow`). The flow repairs timing at the slow and fast Liberty corners with a 5% derate, and the script then times the routed layout with its extracted parasitics at each corner alone. The SDC treats rst_n, pd, up and dn as asynchronous: the paths into their first synchroniser stage are bounded at 5 ns and their hold checks are cut.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Cells (86 flip-flops)
     - 556
   * - Cell area
     - 8379 um2
   * - Block
     - 170 x 170 um, 47% utilisation
   * - DRC, antenna and unrouted nets after detailed routing
     - 0
   * - Worst slack, slow corner (setup, hold)
     - 4.64 ns, 0.35 ns
   * - Worst slack, fast corner (setup, hold)
     - 4.85 ns, 0.12 ns

The figures are from the CI run. At both corners the worst setup path is one of the 5 ns bounds of the asynchronous inputs, not a path between registers.

What is not covered
-------------------

- The string and the trees are not drawn. Their figures come from the schematics with estimated wire loads.
- ngspice has no transient noise, so the noise figures and the chance of a false event are estimates from .noise.
- The thresholds under mismatch come from 64 samples at tt and 16 at each extreme corner. Figures further out in the distribution are not simulated.
- The active power is simulated at tt only, as the specification asks.
