Design review findings
======================

The plan was reviewed before design work against the requirements and the
plan alone, and was read a second time later. Each finding below was worked
as a concrete failing case. The table keeps the case,
its severity, what the design does about it and the run that shows it. A run
named here is a bench of ``signoff/stimpump.toml``; its figures and status are
in the README's results table and in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A two-slot stagger leaves a receiving NMOS window only two slots inside
       its feeding PMOS window, so 9.0 V at 1 mA and the 2 us start-up fail at
       slow_cold.
     - binding rows
     - One-slot lag (rising main edges on slots 0, 1, 2, 6, 7, 8), three-slot
       transfer windows, switches sized for a 1.5 ns time constant.
     - regulation and startup at slow_cold
   * - 2
     - The output PMOS p+ junction and the input NMOS n+ junction conduct into
       the substrate through parasitic bipolars that the MOS models leave out.
     - efficiency on silicon
     - Input NMOS p-well and deep n-well both on the stage input; output PMOS in
       their own n-well held at the higher of PX and the stage output.
     - stress prints ``junction_v``, the largest source or drain to body
       forward bias of any MOS; efficiency at every corner
   * - 3
     - Full 22 pF packets at 5.0 V and no load put the sawtooth's mean about
       3.6% high at fast_hot.
     - vout_accuracy
     - Main capacitor split 10 pF + 12 pF, the 12 pF bottom plate held low at
       RANGE = 0.
     - regulation at 5.0 V, no load, fast_hot
   * - 4
     - A linear loop slow enough for light load lets a 0.9 mA step on 200 pF
       fall far beyond 5%.
     - load_step_excursion
     - Droop comparator at 2.5% low forces the VCO to its top rate; linear
       crossover near 0.3 MHz.
     - load_step rows, loop_phase_margin
   * - 5
     - With 25 pF main capacitors the ripple at fast_hot sits at 0.21 to
       0.225 V before parasitic charge sharing.
     - ripple margin
     - 22 pF main capacitors and a 40 MHz stage clock top at slow_cold.
     - ripple at fast_hot
   * - 6
     - About 34 whole-circuit transients with no-load periods of tens of
       microseconds would take CI far past its time.
     - CI cannot run
     - Runs start near the setting, the stress run covers every mode change
       in one transient per corner, and the README keeps CPU minutes by bench.
     - the CI run time
   * - 7
     - Drivers sized for short windows at every corner bring efficiency at
       fast_hot near 44%.
     - efficiency margin
     - Switches and drivers sized at slow_cold only, taper about 6.
     - efficiency at fast_hot
   * - 8
     - A single-PMOS disconnect holds all of VOUT across its oxide once the
       string below it has discharged.
     - stress_oxide, device damage
     - Two PMOS in series with the lower gate at VDDH while open, and a
       two-NMOS sink.
     - stress, disable step
   * - 9
     - A wake with a charged output pumps at the top rate before the tap is
       valid and ratchets VOUT upward over bursts.
     - device damage, accuracy
     - 150 ns wake delay, compensated string, amplifier output held low while
       disabled.
     - stress, ``wake5_peak_v`` and ``wake9_peak_v``
   * - 10
     - A downward range change at no load is discharged by the divider alone
       (about 335 us).
     - outside the binding rows
     - None in this design. A switched bleed is a later mode.
     - ``make range-toggle``, recorded in ``doc/crossings.rst``
   * - 11
     - VDDH removed while VOUT is charged: the division of the held voltage
       across the parked stages is not known.
     - oxide over 5.5 V
     - None yet. The run shows stage 1 keeping most of its output while its
       input falls to 0 V, and ``doc/crossings.rst`` gives the fixes we see.
     - ``make power-down``, recorded in ``doc/crossings.rst``; stage 1 holds
       5.84 V of oxide at fast_hot and is listed in ``signoff/pending``

Second review
-------------

The first design was measured at its landing and the revised plan was read
again against those figures. Findings 12 to 20 come from the measurements and
21 to 25 from the reading of the revised plan.

Whole-circuit figures in the status column are from the same runs as the
README's results (commit 3ded8ac), with the drawn stage's extraction. Figures said to be on the chain alone are from
``scripts/stage.py`` (``make stage``) at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - 12
     - The 12 pF segment held low at RANGE = 0 divides the main node's swing
       to 10/22 of VDDH, so 5.0 V at 1 mA misses by 32% at tt and 71% at
       slow_cold.
     - vout_accuracy, 5.0 V load step
     - Both segments swing in both ranges, three slots after their main
       capacitor. Fixed at 1 mA: 5.0 V at 1 mA is within 3% at every corner (+0.64% to +2.79%). The 5.0 V load step stays open (light-load packets, below).
     - regulation and load_step at vset = 5, every corner
   * - 13
     - With a linear VCO law the 0.1 mA point sits in the VCO's dead zone,
       the averaged margin is -64 degrees at tt and the whole circuit runs a
       relaxation cycle.
     - loop_phase_margin
     - Exponential VCO law, continuous down to the 0.1 mA rate at fast_hot.
       Fixed: 50.8 to 58.7 degrees, the least of the four loop points at each corner.
     - loop at 0.1 and 1 mA in both ranges
   * - 14
     - A 1 to 0.1 mA release overshoots +5.7% at tt and 9.0 V, because only
       the linear loop can slow the VCO.
     - release, open disconnect at a disable
     - Stop side of the window comparator at about 2% high. Fixed: 0.80% to 2.89% at 9.0 V and 3.50% to 4.83% at 5.0 V, where settling within 3% stays open at tt and fast_hot. The stop side halts the VCO but no longer steers, because steering to the release target turned every wake overshoot at 1 mA into a relaxation.
     - load_step rows ``load_release_*``; stress ``release_peak_v``
   * - 15
     - The amplifier output slews 0.33 V/us from low after a wake, so start-up
       hangs about 2.5% low for microseconds.
     - startup
     - The window comparator steers the compensation node while tripped.
       Fixed: start-up 0.79 to 1.88 us.
     - startup at every corner
   * - 16
     - A 2.5% droop trip plus comparator, VCO and sequencer delays lets the
       load step reach 5.8 to 8.8% at 9.0 V and 15 to 75% at 5.0 V.
     - load_step_excursion
     - Boost at about 1.5% low within 10 ns at slow_cold, to the top rate only in the 9.0 V range. Fixed at 9.0 V (2.93% to 3.83%). Open at 5.0 V (4.96% to 8.39%).
     - load_step in both ranges; window rows
   * - 17
     - In the first periods of a start-up a boosted input-NMOS gate sits VDDH
       above a main node that has not risen (5.52 V tt, 5.63 V slow_cold).
     - stress_oxide
     - A 12 um refresh pair tracks the input's start-up swing. Fixed: 5.05 to 5.23 V in the whole circuit.
     - stress at every corner
   * - 18
     - Driver edges and transfers run into the next slot at the 1 mA rate at
       slow_cold, so the staggered peaks overlap (ratio 0.745).
     - peak_ratio
     - A slower segment edge, 350 um output PMOS and a well lift bring the chain alone to 0.70 at slow_cold. The whole circuit gives 0.741 there with the drawn stage (0.685 with its first drawing), open.
     - peak at every corner
   * - 19
     - The regulation and peak windows followed the wake's overshoot, so their
       means were taken on a settling tail.
     - every regulation figure
     - Runs start at the operating point (``benches/operating_point.spice``)
       and judge windows in steady state. The regulation window still carries the last 50 mV of the overshoot after the wake.
     - regulation and peak
   * - 20
     - A clean clone's CI took 87 minutes and 529 CPU-minutes with ten runs
       cut at their limit.
     - CI cannot land
     - Each bench budgeted in simulated microseconds, strings in long sections, extracted fingers merged, trtol 3 for the XSPICE circuit, 10 ns steps while the VCO idles. The signoff run of commit 5146c80 took 141 CPU-minutes with no run cut.
     - the README's CPU table
   * - 21
     - Every transfer carries about C D whatever the load, so with the whole
       22 pF swinging at once the 5.0 V sawtooth is 6.9% at fast_hot.
     - 5.0 V settle, window
     - Split drive, two half packets per transfer. Fixed at 9.0 V: 97 to 192 mV of ripple at 1 mA. At 5.0 V and light load a packet is still 3 to 4.5%, which the no-load and load-step rows there miss by.
     - ripple and load_step at 5.0 V, fast_hot
   * - 22
     - The loop gain is 3.1 to 4.2 times higher at 5.0 V, so one compensation
       crosses near a third of the stage clock there.
     - loop_phase_margin at 5.0 V
     - Compensation resistor switched by the latched range. Fixed: crossover 0.04 to 0.14 of the stage clock in both ranges.
     - loop in both ranges, crossover over stage clock printed
   * - 23
     - Without a defined bias the open disconnect's middle node leaks to
       VDDH, through the lower device's own n-well among other paths.
     - stress_oxide
     - Diode chain from VOUT holds the node. Fixed: 4.70 V at every corner with the lower device's n-well diode.
     - stress ``open_oxide_v`` at tt, slow_cold (-20 C) and fast_hot (85 C)
   * - 24
     - With 3 uA in the divider a no-load packet comes every 13 us at 9.0 V,
       so honest no-load means cost some 750 CPU-minutes.
     - CI cannot run
     - About 10 uA in the divider, no-load means over whole packet periods.
       Fixed: 10 to 13 uA in the 77-unit divider, no-load supply 92.0 uA at tt.
     - regulation at no load, the CPU table
   * - 25
     - An ungated boost steers the compensation node up during the wake
       delay and starts a charged output at the top rate.
     - device damage, ratchet
     - Wake gates both comparator outputs and the steering. Fixed, with the wake delay lengthened to about 300 ns so that the regulation point has settled, and the divider's dummy and trim set so that the tap starts within 0.2% of its final value at tt.
     - stress ``wake5_peak_v`` and ``wake9_peak_v``

Other cases on the first design
-------------------------------

Two cases found on the first design's netlists are not among the findings
above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - R1
     - The divider follows the RANGE pin while the sequencer keeps the range
       it latched, so a change while enabled sets the wrong packet size.
     - accuracy, stuck output
     - Fixed. The divider's range switch and the compensation switch take the
       sequencer's latched range, so a change takes effect at the next wake.
     - ``spice/stimpump.spice`` (``rangeq``); ``make range-toggle`` toggles
       RANGE with EN = 1 (``doc/crossings.rst``)
   * - R2
     - A no-load run that starts at the setting and spans only a couple of
       transfers can pass while the output runs away, if the VCO has a rate
       floor.
     - vout_accuracy
     - The exponential VCO has no floor; no-load means are taken over whole
       packet periods.
     - regulation at no load; the 3%-high and 3%-low starts of
       ``make noload-starts`` (``doc/crossings.rst``)

Landed design
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - 26
     - The fast_hot start-up was judged on its record's last 20 ns, and VOUT's
       peaks stayed above 2% past 2.6 us.
     - startup
     - Stage-clock-rate integrator, stop-side sink. Fixed.
     - startup and load_step, every corner
   * - 27
     - Slow Liberty timed at the 480 MHz budget; at the VCO's 517.5 MHz boost
       top (slow_cold) setup slack was -0.055 ns.
     - flow_setup_slack
     - Scan flops drive the ports; repair at the slow period. Fixed.
     - flow at the vco_top period
   * - 28
     - At 5.0 V and fast_hot a step 3 us into light load fell 6.07%; the
       control sat a decade below the 1 mA rate.
     - load_step_excursion_5v
     - One-IBIAS ring kick, first 90 to 170 ns of 5.0 V boost. Fixed.
     - load_step at 5.0 V, both step times
   * - 29
     - The 5.0 V release settling was documented as met; it holds only until
       the step 1.5 us later: watched 3 us, VOUT leaves 3% at every corner.
     - documents
     - Narrowed; listed under light_load_packets.
     - load_step, 5.0 V, tstep 5.3 us
