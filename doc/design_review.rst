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
     - a recorded range-change run, not built yet and listed in
       ``signoff/pending``
   * - 11
     - VDDH removed while VOUT is charged: the division of the held voltage
       across the parked stages is not known.
     - open
     - Not shown by hand.
     - the power-down run with the corner crossings, not yet run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Status and fix
     - Covered by
   * - 12
     - A load released from 1 mA to zero at 3.6 V overshoots, because only
       the slow linear loop can stop the VCO, and a disable right after it
       leaves the open disconnect holding the overshoot.
     - stress_oxide
     - Still open. No overshoot comparator is built yet. The stress run now
       releases 1 mA and disables 100 ns later, and prints the peak.
     - stress, ``release_peak_v``; listed in ``signoff/pending``
   * - 13
     - At RANGE = 0 the main node swings only VDDH x 10/22, which leaves the
       output PMOS about its threshold of gate drive, so 5.0 V at 1 mA fails
       at slow_cold.
     - vout_accuracy
     - Confirmed on the three-stage chain (0.19 mA at 5.0 V, slow_cold).
       Still open. The suggested boosted PMOS gate refreshed to the stage
       output puts about 2 VDDH on the PMOS oxide in a start-up, so it was
       not taken.
     - regulation at 5.0 V, 1 mA, slow_cold; listed in ``signoff/pending``
   * - 14
     - The divider follows the RANGE pin while the sequencer keeps the range
       it latched, so a change while enabled sets the wrong packet size.
     - accuracy, stuck output
     - Fixed. The divider's range switch is driven from the sequencer's
       latched range, so a change takes effect at the next wake.
     - ``spice/stimpump.spice`` (``rangeq``); a test that toggles RANGE with
       EN = 1 is not built yet and is listed
   * - 15
     - A no-load run that starts at the setting and spans only a couple of
       transfers can pass while the output runs away, if the VCO has a rate
       floor.
     - vout_accuracy
     - Not built yet. The VCO stops below about 0.8 V of control at tt, so
       the amplifier can stop it, and the no-load runs last 8 us. A run that
       starts 3% high is listed.
     - regulation at no load; listed in ``signoff/pending``
   * - 16
     - The open disconnect's middle node leaks down to VDDH and the upper
       PMOS then holds 5.8 V from gate to drain.
     - stress_oxide
     - Fixed. A weak diode chain from VOUT holds the middle node, and the
       lower gate sits at half of VOUT in both states.
     - stress prints ``open_oxide_v`` from the open divider's operating
       point at VOUT = 9.4 V
   * - 17
     - The load step was run at 9.0 V only, while at 5.0 V the comparator
       delay and the wait for the next transfer exceed 250 mV.
     - load_step_excursion
     - The step now also runs at 5.0 V, as two rows of the project's own.
     - load_step at vset = 5, rows ``load_step_excursion_5v`` and
       ``load_step_settle_5v``
