ONELAC datasheet
================

ONELAC is a 5-bit level-crossing ADC hard macro in IHP SG13G2. It watches an analog input between 0.1 V and 0.5 V and reports an event, with the level crossed, the direction and a 16-bit time stamp, each time the input crosses one of 32 levels 12.5 mV apart. Between crossings nothing downstream switches, so the host can sleep while the sensor is quiet. The macro runs from a 1.2 V analog supply and an 8 MHz timer clock, over 0 to 100 C.

Every figure below names the run that made it and says whether it comes from the model, the schematic or the extracted layout. "Extracted" means that the window core (both comparators and their bias mirror) is the capacitance-only extraction of its drawn layout, while the string, the trees, the bias generator and the level shifter are schematics with estimated wire loads. No part of the string or the trees is drawn yet.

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

=========== ========= ====== ============================================================
Pin         Direction Width  Function
=========== ========= ====== ============================================================
vin         in        1      analog input, 0.1 to 0.5 V
vrefh       in        1      upper reference, 0.5 V
vrefl       in        1      lower reference, 0.1 V
vdda        supply    1      analog supply, 1.2 V
vddd        supply    1      logic supply
vssa        supply    1      ground
clk         in        1      8 MHz timer clock
rst_n       in        1      asynchronous reset, active low, released synchronously
pd          in        1      power-down request, asynchronous (1 = off)
ev_valid    out       1      one-cycle strobe per event
ev_up       out       1      direction of a level event (1 = up)
ev_level    out       5      level k after the event
ev_time     out       16     time stamp, in timer periods
ev_wrap     out       1      the event marks a wrap of the time stamp, with no level change
armed       out       1      events enabled
=========== ========= ====== ============================================================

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
Input source resistance           1       @@rsource_max@@       kOhm   see Input source
Clock                             8               MHz    the blanking and wake times scale with it
Input slope, tracked                      25      mV/us  one LSB every four cycles
========================= ======= ======= ======= ====== =================================================

The corners are tt (typical, 1.2 V, 27 C), slow_cold (slow devices, slow resistors and capacitors, vdda 1.14 V, vddd 1.08 V, 0 C) and fast_hot (fast devices, fast resistors and capacitors, vdda 1.26 V, vddd 1.32 V, 100 C). The crossings of these ranges (slow and cold with fast passives, fast and hot at low supplies, fast and hot with slow passives) were run outside CI (results/crossings.md), and every row held there.

Electrical characteristics
--------------------------

Unless a row says otherwise, Min and Max are the extreme values over the three corners and Typ is tt.

@@electrical@@

Timing
------

@@timing@@

The latency of an event depends on where the crossing falls in the clock period. The comparator fires one delay after the crossing, the first synchroniser stage samples its output at the next rising edge, and the event is registered two edges later, so an event leaves the logic between the comparator delay plus 2 cycles and the delay plus 3 cycles after the crossing. The time stamp is the counter's value at the step, so the host should subtract the typical latency from it to place the crossing.

After every step the logic ignores both comparators for 3 cycles (375 ns), so k can change at most once every 500 ns. That is twice the fastest slope of the full-scale 10 kHz sine. An input that moves faster falls behind and catches up one step every 500 ns, with each event stamped late.

Power-down and wake-up
----------------------

With pd asserted the bias generator, both comparators, the string and the select buffers are off, and both comparator outputs are held low. After pd falls, the logic waits 20 cycles for the bias to settle, finds the input's level by a 5-step binary search on the upper comparator (4 cycles a step), and then waits until both synchronised comparator outputs stay low for three unblanked cycles. armed then rises, 48 cycles (6.0 us) after pd falls. An input that moved during the search gives no catch-up event. The search does not report the level it loads. Read it from the first event, or from the co-simulation wrapper's sel_hi while armed rises.

The time stamp runs from reset, also in power-down. Each time it wraps (every 8.19 ms) the logic emits a wrap event (ev_wrap = 1, ev_up = 0, ev_level = k, ev_time = 0), so that you can measure quiet gaps longer than the counter. If a level event falls on the wrap cycle, the level event comes first and the wrap event follows one cycle later with ev_time = 1.

Input source and kickback
-------------------------

@@kickback@@

Noise
-----

@@noise@@

The event model
---------------

onelac/model.py predicts the events of the macro from its source waveform. You use it for records too long for transistor simulation, such as long spectra, and to see what a slower or faster input does. It holds:

- the 33 tap voltages, from a DC run of the string and both trees,
- each comparator's static threshold against its tap at the bottom, middle and top of the range, interpolated between them,
- each comparator's delay against the input slope (3.125 to 25 mV/us, interpolated in log slope), and its recovery after a one-LSB step of its threshold,
- the shift of each threshold with vdda, from the same DC runs at vdda 25 mV high and low,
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

@@model@@

Control logic implementation
----------------------------

@@flow@@

What is not covered
-------------------

- The string and the trees are not drawn. Their figures come from the schematics with estimated wire loads.
- ngspice has no transient noise, so the noise figures and the chance of a false event are estimates from .noise.
- The thresholds under mismatch come from 64 samples at tt and 16 at each extreme corner. Figures further out in the distribution are not simulated.
- The active power is simulated at tt only, as the specification asks.
