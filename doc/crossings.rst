Records outside CI
==================

These are the runs that stimpump's signoff corners leave out: each block's
shortest bench at the crossings of the specification's ranges, a power-down
with a charged output, the no-load starts, a change of RANGE while enabled
and the VCO's top under boost. Every figure comes from
``signoff sim benches/crossings.toml``.
The window comparator, the power-down and the range change were run on the
circuit of commit 3ded8ac, and the no-load starts on commit 5146c80 (Gear
integration, trtol 3, 10 ns steps while the VCO idles), with the drawn
stage's extraction in every whole-circuit run. The setpoint, loop and pump
chain at the crossings are from the schematics of commit 09d083f, before the
divider, window comparator and VCO changes and before the stage was drawn. Each
section names its make target and bench. The runs used the commands of the targets, some with
``-j 1`` in place of ``-j 2`` so that no more than two ran at once. Bold
figures miss a limit or a budget, and the section on misses gives their
reasons. No circuit was changed for these records.

Corners
-------

The first three are the signoff corners. The four crossings put slow and cold
at low supply, fast and hot at low supply, and the passives against the
transistors. They take VDD at 1.71 V for ss and 1.89 V for ff, and VDDH at
3.3 V where the crossing does not set it.

================  =======  =======  =====  ========  ===========
corner            process  VDD (V)  temp   VDDH (V)  res and cap
================  =======  =======  =====  ========  ===========
tt                tt       1.80     27 C   3.3       typical
slow_cold         ss       1.71     -20 C  3.0       high
fast_hot          ff       1.89     85 C   3.6       low
ss_cold_3v0       ss       1.71     -20 C  3.0       typical
ff_hot_3v0        ff       1.89     85 C   3.0       typical
ss_passives_low   ss       1.71     27 C   3.3       low
ff_passives_high  ff       1.89     27 C   3.3       high
================  =======  =======  =====  ========  ===========

Blocks at the crossings
-----------------------

``make crossings`` runs the window comparator, the setpoint, the loop and the
pump chain at the four crossings. The pump chain is ``scripts/stage.py``
whole, since it took about 5 CPU-minutes a corner.

Window comparator
~~~~~~~~~~~~~~~~~

Bench ``window`` (``benches/window.sp``), one nominal sample a corner. The
limits are the project's own rows: boost from -2 to -1%, stop from 1.5 to
2.5%, and each delay at most 10 ns.

================  =========  ========  ================  ===============
corner            boost (%)  stop (%)  boost delay (ns)  stop delay (ns)
================  =========  ========  ================  ===============
ss_cold_3v0       -1.515     2.021     8.51              8.14
ff_hot_3v0        -1.492     2.002     9.37              9.02
ss_passives_low   -1.552     2.043     9.35              8.97
ff_passives_high  -1.475     2.015     8.49              8.04
================  =========  ========  ================  ===============

On commit 09d083f's comparator, with 280 kohm loads and half the tail
current, the delays at ff_hot_3v0 were 10.15 and 10.12 ns, over the 10 ns
rows. The present loads of 140 kohm with twice the current bring every
crossing under 9.4 ns.

Setpoint
~~~~~~~~

Bench ``setpoint`` (``benches/setpoint.sp``), error amplifier and divider at
DC. The deck turns on the mismatch models, which signoff allows only under a
row with samples, so ``benches/crossings.toml`` carries the row
``setpoint_crossings`` with ten fixed-seed samples in each range at each
crossing. The table gives the range of the setpoint error over the samples.
All 80 are within the specification's 3%.

================  ==============  ==============
corner            9.0 V (%)       5.0 V (%)
================  ==============  ==============
ss_cold_3v0       -1.14 to +1.60  -1.00 to +1.79
ff_hot_3v0        -0.97 to +1.90  -0.53 to +2.41
ss_passives_low   -0.90 to +1.91  -0.56 to +2.32
ff_passives_high  -1.31 to +1.49  -1.07 to +1.78
================  ==============  ==============

Loop
~~~~

Bench ``loop`` (``scripts/loop.py``). The first four columns are the phase
margin in degrees at each operating point, held to the specification's
45 degrees. The VCO top is held to the architecture's budget of at least
480 MHz on the slow side and at most 1.3 times that (624 MHz) on the fast
side, and the amplifier's 40 dB output range to the budget's 0.4 to 1.4 V.

================  =============  ===========  =============  ===========  =============  ======================
corner            9.0 V, 0.1 mA  9.0 V, 1 mA  5.0 V, 0.1 mA  5.0 V, 1 mA  VCO top (MHz)  40 dB output range (V)
================  =============  ===========  =============  ===========  =============  ======================
ss_cold_3v0       79.1           117.3        59.3           69.0         489.9          **0.461** to 1.459
ff_hot_3v0        92.1           125.5        56.7           74.6         606.1          **0.634** to 1.595
ss_passives_low   79.5           104.5        58.5           81.8         532.1          **0.531** to 1.436
ff_passives_high  71.4           72.9         57.4           66.9         611.7          **0.562** to 1.635
================  =============  ===========  =============  ===========  =============  ======================

Every margin holds, and the crossover stays under 0.14 of the stage clock.
The amplifier's 40 dB range starts above 0.4 V at every crossing, as it does
at slow_cold and fast_hot (``amp_output_range`` in ``signoff/pending``). The
operating points sit between 0.62 and 1.06 V, and at ff_hot_3v0 the 5.0 V,
0.1 mA point (0.624 V) lies just below the 40 dB range. The loop bench takes
the amplifier's gain from an AC run at each point, so its margins include
that.

VCO top under boost
~~~~~~~~~~~~~~~~~~~

Bench ``vco_top`` (``benches/vco_top.sp``, ``make vco-top``), on the circuit
of commit 3f7c9a0 at the signoff corners: the VCO in the 9.0 V range with the
error amplifier's bias diode, boost high from 20 ns, control at 1.3 V and
30 fF on the clock, its period the mean of rises 100 to 400.
``scripts/flow.py`` times the slow Liberty at the slow_cold period.

=========  ===========  ==========
corner     period (ns)  top (MHz)
=========  ===========  ==========
tt         1.5415       648.7
slow_cold  1.9324       517.5
fast_hot   1.5262       655.2
=========  ===========  ==========

Pump chain
~~~~~~~~~~

Bench ``stage`` (``scripts/stage.py``): the three stages with their drivers,
clocked from sources through the slot table, into a held output. Its figures
feed whole-circuit rows rather than being rows themselves, so the table holds
each against the limit of the row it feeds. The stage clock at 1 mA is held
against the top that the VCO gives at the same crossing, a twelfth of its
slot rate. The oxide in regulation is the larger of the two ranges. The
start-up figures come from a run at VDDH 3.6 V and a 40 MHz stage clock into
200 pF and 9 kohm at every corner, and the junction to the substrate is held
to the architecture's 0.4 V budget.

==================================  ===========  ==========  ===============  ================  ==========
figure                              ss_cold_3v0  ff_hot_3v0  ss_passives_low  ff_passives_high  limit
==================================  ===========  ==========  ===============  ================  ==========
stage clock at 9.0 V, 1 mA (MHz)    25.08        25.80       19.77            15.32             VCO top/12
stage clock at 5.0 V, 1 mA (MHz)    11.97        10.26       10.94            8.18              VCO top/12
VCO top/12 (MHz)                    40.8         50.5        44.3             51.0
sawtooth at 9.0 V (mV)              66.0         65.6        80.6             100.3             250
sawtooth at 5.0 V (mV)              119.7        128.2       134.3            162.4
efficiency at 9.0 V, 1 mA (%)       49.8         49.7        46.8             50.5              40
peak ratio                          0.681        0.658       0.516            0.545             0.70
oxide in regulation (V)             4.02         3.84        4.24             4.45              5.5
start-up oxide (V)                  5.23         5.07        5.13             5.19              5.5
start-up drain to source (V)        4.89         4.85        4.88             4.95              10.5
start-up junction to substrate (V)  **0.574**    **0.633**   **0.607**        **0.608**         (0.4)
start-up to 9.0 V (ns)              551          495         539              504
==================================  ===========  ==========  ===============  ================  ==========

The sawtooth is the largest packet over 200 pF, the chain's share of the
ripple, and the efficiency leaves out the amplifier, comparator and VCO.
Every figure with a row behind it holds at every crossing, with the peak
ratio at ss_cold_3v0 closest to its limit.

Power-down with a charged output
--------------------------------

``make power-down`` runs bench ``power_down`` (``scripts/power_down.py``) at
tt, slow_cold and fast_hot. EN is low from the start and RANGE high. VOUT
starts at 9.0 V, and the stage outputs, main nodes and compensation node at
the operating point of ``benches/operating_point.spice``. VDDH falls from its
corner value to 0 V between 0.2 and 1.2 us, VDD stays on, and the run ends at
2.5 us. The script flattens the netlist as ``scripts/stress.py`` does and
prints, for the devices of each block, the largest gate to source, drain or
body voltage and the largest drain to source voltage, from the start of the
ramp to the end of the run. The limits are the specification's 5.5 V and
10.5 V. The table gives oxide, then drain to source, in volts.

=========  ==============  ==========  ==========  ==========
corner     stage 1         stage 2     stage 3     divider
=========  ==============  ==========  ==========  ==========
tt         5.24, 5.08      4.80, 4.35  4.78, 4.31  4.50, 5.24
slow_cold  4.88, 4.91      4.70, 4.24  4.69, 4.12  4.50, 5.44
fast_hot   **5.84**, 5.50  4.81, 4.46  4.80, 4.45  4.51, 5.02
=========  ==============  ==========  ==========  ==========

The other devices (amplifier, comparator, VCO and logic on VDD) see at most
VDD, and VOUT holds 8.998 V to the end of every run. The stages take a few
nanoseconds to settle from the running operating point into park, so the
script prints the first 0.2 us apart and nothing is judged on it (stage 1
reaches 5.39, 5.21 and 5.59 V there at tt, slow_cold and fast_hot).

No-load starts
--------------

``make noload-starts`` runs bench ``noload_start``
(``benches/noload_start.sp``) at fast_hot with no load, in both ranges, with
VOUT starting 3% above and 3% below its setting. The stages and the
compensation node start at the no-load operating point, EN rises at 5 ns and
the run lasts 16 us. The post step (``scripts/measure.py offset``) takes each
fast rise of VOUT as a packet and rises less than 0.5 us apart as one (a
burst at the top rate), skips the first packet and averages VOUT over the
whole packet periods that follow. It also prints the largest error after the
first packet, and the highest and lowest error of the whole run. The mean is
held to the specification's 3%.

=======  =====  =========  ===========  ===========================  ===========  ==========
setting  start  mean (%)   period (us)  largest after the first (%)  highest (%)  lowest (%)
=======  =====  =========  ===========  ===========================  ===========  ==========
9.0 V    +3%    +2.17      1.53         3.21                         +3.46        -1.41
9.0 V    -3%    +2.29      1.69         3.27                         +6.86        -3.72
5.0 V    +3%    **+3.48**  4.11         6.44                         +6.44        +1.84
5.0 V    -3%    **+3.18**  4.01         4.28                         +6.75        -3.00
=======  =====  =========  ===========  ===========================  ===========  ==========

At 5.0 V both starts settle to a no-load mean over 3%, as the regulation
bench finds at fast_hot (+3.51%), because each packet is about 4.5% of VOUT.
The trapezoidal rule had stopped these two runs with "timestep too small" in
the sequencer's output bridge. On commit 09d083f, before the divider and
window changes, the start from 3% low burst to +15.4%. On the circuit of
commit 501a0dc, with the 5.0 V kick, the start from 3% low was run again
alone (``signoff sim benches/crossings.toml noload_start --corner fast_hot
--at vset=5 --at offset=-3``): mean +3.16%, largest after the first 5.46%,
highest +8.62%, since the wake's boost now kicks the ring and its burst ends
higher.

At 9.0 V both starts settle to the no-load mean of about +2%. From 3% low the
wake's boost burst takes VOUT to +6.9%, and the divider's current brings it
back in about 6 us. On commit 09d083f, at 9.0 V from 3% high, VOUT fell by
0.27 V in 80 ns at 12.3 us, a packet run backwards from the output into
stage 3.

Range change while enabled
--------------------------

``make range-toggle`` runs bench ``range_toggle`` (``benches/range_toggle.sp``)
at tt, from 9.0 and from 5.0 V, with no load and with 1 mA. The output starts
at its operating point with EN high. RANGE flips at 0.45 us while EN stays
high, EN falls at 0.75 us and rises again at 0.85 us, and the 1 mA load stays
on through the park. The deck prints the latched range (``rangeq``) between
the flip and the park and just after the wake, and VOUT's error against the
old setting at the park. The post step (``scripts/measure.py change``) prints
the time from the wake until VOUT first enters 3% of the new setting, the
time after which it stays there, and its highest error after entering. The
runs last 3 us, except the downward change at no load, which lasts 140 us.

============  ====  ======================  ====================  ====================  ==============  ================  =======
change        load  range latched, EN high  range after the wake  VOUT at the park (%)  enters 3% (us)  stays in 3% (us)  end (%)
============  ====  ======================  ====================  ====================  ==============  ================  =======
9.0 to 5.0 V  none  1                       0                     -1.05                 124.5           **none**          +3.01
5.0 to 9.0 V  none  0                       1                     -0.37                 0.517           0.517             +2.03
9.0 to 5.0 V  1 mA  1                       0                     -0.23                 0.803           2.056             +1.10
5.0 to 9.0 V  1 mA  0                       1                     +1.23                 0.721           0.721             +1.35
============  ====  ======================  ====================  ====================  ==============  ================  =======

In every run the latch keeps the old range while EN is high and takes the
new one at the park, and VOUT holds its old setting until then, so the change
takes effect at the next wake.

The range-change time for the datasheet is that of the downward change at no
load, 124.5 us from the wake to 3% of 5.0 V at tt. The divider and the parked
chain discharge 200 pF alone, since the stop side holds the VCO. After
entering, a packet takes VOUT to +5.2%, and it ends the 140 us run at +3.0%.
On commit 09d083f VOUT stayed near 5.9 V from 72 to 98 us while the VCO gave
no edge, so charge still held in the chain's capacitors fed the output; we
did not save the stage nodes and have not found which ones.

Misses
------

Each miss below, other than the architecture's budgets, is listed in
``signoff/pending``.

Stage 1 oxide at power-down, fast_hot
   With VDDH gone, stage 1's input is at 0 V, and its main node B follows the
   input down through the input NMOS's junction to its p-well, which sits on
   the input. The stage output keeps its charge (about 2 VDDH - D from the
   operating point), and the later stages hold the rest of VOUT. The branch A
   output PMOS, whose gate is main node B, then has 5.84 V to its n-well
   (5.85 V on commit 09d083f, where it was still rising when the run ended at
   2.5 us). Nothing sets how the held
   9 V divides across the parked stages, and stage 1 takes the largest share
   because its input falls the furthest. One fix is a clamp across each stage
   from output to input that conducts only above about 4.5 V, such as a stack
   of diode-connected g5v0d10v5 devices. A stage holds at most VDDH - D
   (2.6 V) in operation, so the clamp stays off there. Another is a discharge
   of VOUT and the stage outputs, powered from VOUT, when VDDH falls. Neither
   has been simulated.

Light-load packets in the 5.0 V starts and the range change
   At 5.0 V and light load each packet is 3 to 4.5% of VOUT, which
   ``signoff/pending`` lists as ``light_load_packets``. On commit 09d083f the
   5.0 V starts missed through it, and after the downward range change a
   packet takes VOUT outside 3% again and it has not settled when the run
   ends.

Backward packet at 9.0 V, no load, fast_hot (commit 09d083f)
   No limit is broken, but VOUT loses 3% in 80 ns. The slot order keeps each
   output PMOS off while its node falls only as long as the other main node,
   its gate, stays above VOUT. After a stop of about a microsecond that node
   (stage 3, branch A) had sagged to 0.55 V below VOUT, so when main node B
   fell about 54 pC ran back from the output. We did not save its gate and
   segment nodes, so the path of the sag is not known. Stopping the VCO only
   where no stage holds a sagging main node, or holding the output PMOS gates
   above VOUT while stopped, are the directions we see.

Budgets of the architecture
   The amplifier's 40 dB range and the chain's start-up junction to the
   substrate miss the budgets at every crossing, as shown above. Neither is a
   row of the specification, and the first is already listed.

Not run
   ss at 85 C, ff at -20 C and the crossings at VDDH 3.6 V. The setpoint,
   loop and pump chain at the crossings were not run again on commit 3ded8ac.
   The power-down
   keeps VDD on, and it starts from the operating point rather than from a
   disable at a chosen slot.

CPU time
--------

Each ngspice run is single-threaded. The times are from the run folders and
from ``time`` around each ``signoff sim``.

=====================  =======================  ====  ======================  ===================  ===========
bench                  corners                  runs  simulated time per run  CPU minutes per run  CPU minutes
=====================  =======================  ====  ======================  ===================  ===========
window                 crossings                4     2.5 us, block           0.2                  0.9
setpoint               crossings                80    2 us, block             0.06                 4.9
loop                   crossings                4     block runs              3.5 to 4.6           15.7
stage                  crossings                4     chain runs              about 5.4            21.5
power_down             tt, slow_cold, fast_hot  3     2.5 us                  1.0                  3.0
noload_start           fast_hot                 4     16 us                   7.1 to 11.3          37.7
range_toggle, no load  tt                       2     140 us down, 3 us up    11.2, 5.9            17.1
range_toggle, 1 mA     tt                       2     3 us                    13.5 down, 30.4 up   43.9
=====================  =======================  ====  ======================  ===================  ===========

The upward change at 1 mA is the costliest run, since the pump runs at its
top rate for much of it. The table gives the runs on commit 09d083f. Runs
repeated after a change to a deck or a script took about 35 CPU-minutes more,
and the reruns on commit 3ded8ac are not in the table.
