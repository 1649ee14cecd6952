stimpump datasheet
==================

stimpump is an on-chip positive high-voltage supply for the electrode
drivers of an implantable stimulator, a hard macro on SKY130. Three
cross-coupled charge-pump stages lift a 3.0 to 3.6 V rail (VDDH) to a
regulated 9.0 V or 5.0 V on VOUT, which holds 200 pF of MIM capacitance. A
ring VCO sets the pump's clock under an error amplifier, a window comparator
catches load steps and releases, and a sequencer staggers the three stages by
one slot so that no two of them charge their capacitors at once. When EN is
low the macro parks, the VCO stops and the divider opens, so VOUT keeps its
charge between stimulation bursts.

Ports
-----

=======  =============  ==================================================================
pin      kind           function
=======  =============  ==================================================================
VOUT     output         9.0 V (RANGE = 1) or 5.0 V (RANGE = 0), 0 to 1 mA
VDDH     supply         3.0 to 3.6 V, pump and clock drivers
VDD      supply         1.8 V, amplifier, comparators, VCO, sequencer
VSS      ground         substrate
EN       VDD logic      1 runs the macro, 0 parks it
RANGE    VDD logic      output setting, taken while EN = 0, so a change takes effect at the
                        next wake
ALIGN    VDD logic      test input, 1 puts the three stages on the same slots, taken while
                        EN = 0
VREF     analog input   1.200 V from the SoC reference
IBIAS    analog input   5 uA into the macro while EN = 1
=======  =============  ==================================================================

Operating conditions
--------------------

==========================  ===================  ==============================
quantity                    range                corner that covers each end
==========================  ===================  ==============================
VDDH                        3.0 to 3.6 V         slow_cold, fast_hot
VDD                         1.71 to 1.89 V       slow_cold, fast_hot
temperature                 -20 to 85 C          slow_cold, fast_hot
load on VOUT                0 to 1 mA
==========================  ===================  ==============================

Electrical characteristics
--------------------------

Every figure below comes from one ``signoff run signoff/stimpump.toml`` of
commit 501a0dc at the three corners tt (27 C, VDDH 3.3 V), slow_cold (ss,
-20 C, 3.0 V) and fast_hot (ff, 85 C, 3.6 V). The pump stages are simulated
from the drawn stage's extraction and the other blocks from their
schematics. Minimum and maximum are over the corners and typical is tt. A
figure in bold is outside the specification's limit and is listed in
``signoff/pending`` with its reason.

================================  ================  ===========  ===========  ===========  ==========
parameter                         condition         min          typ          max          limit
================================  ================  ===========  ===========  ===========  ==========
VOUT error, 9.0 V                 1 mA              -1.81%       -1.14%       -0.29%       within 3%
VOUT error, 9.0 V                 no load           +1.45%       +2.18%       +2.45%       within 3%
VOUT error, 5.0 V                 1 mA              -0.34%       +1.44%       +2.17%       within 3%
VOUT error, 5.0 V                 no load           +2.47%       +2.47%       **+3.45%**   within 3%
setpoint error, 30 samples        tt, both ranges   -1.84%                    +1.32%       within 3%
efficiency                        9.0 V, 1 mA       43.3%        43.7%        44.0%        40% min
ripple, peak to peak              9.0 V, 1 mA       75 mV        75 mV        134 mV       250 mV max
start-up to within 2%             9.0 V, 9 kohm     0.79 us      0.79 us      1.27 us      2 us max
start-up to within 2%             9.0 V, 1 mA       0.84 us      0.84 us      1.38 us      2 us max
peak VDDH current ratio           9.0 V, 1 mA       0.509        0.580        **0.786**    0.70 max
step excursion, 0.1 to 1 mA       9.0 V             2.93%        2.93%        3.09%        5% max
step settling to 3%               9.0 V             0            0            0.12 us      1.5 us max
step excursion, 0.1 to 1 mA       5.0 V, 1.5 us     3.10%        3.41%        3.49%        5% max
step settling to 3%               5.0 V, 1.5 us     0.07 us      0.15 us      0.15 us      1.5 us max
step excursion, 0.1 to 1 mA       5.0 V, 3 us       3.42%        3.83%        3.99%        5% max
step settling to 3%               5.0 V, 3 us       0.08 us      0.10 us      0.10 us      1.5 us max
release excursion, 1 to 0.1 mA    9.0 V             2.24%        2.86%        2.88%        5% max
release settling to 3%            9.0 V             0            0            0            1.5 us max
release excursion, 1 to 0.1 mA    5.0 V             3.42%        4.23%        4.996%       5% max
release settling to 3%            5.0 V             1.36 us      1.36 us      1.47 us      1.5 us max
supply current, EN = 0            tt                             0.13 uA                   1 uA max
supply current, no load           tt, 9.0 V                      106.8 uA                  150 uA max
largest gate oxide voltage        VDDH 3.6 V        5.08 V       5.23 V       5.36 V       5.5 V max
largest drain-source voltage      VDDH 3.6 V        5.23 V       5.45 V       5.65 V       10.5 V max
loop phase margin                 0.1 and 1 mA      50.9 deg     55.4 deg     55.4 deg     45 deg min
================================  ================  ===========  ===========  ===========  ==========

A start-up time is the time after the EN edge from which VOUT stays within
2% of 9.0 V, counted only where VOUT then holds the band for 300 ns. The
start-up into 1 mA uses a current load. The release and the step follow a
start-up into 1 mA, the release at 2.3 us and the step back to 1 mA at
3.8 us; at 5.0 V the step also comes at 5.3 us, and the condition gives
the time spent at 0.1 mA before the step. The 5.0 V release figures hold only for
the release at 2.3 us watched until the step at 3.8 us: watched until
5.3 us, VOUT leaves 3% again up to 2.93 us after the release, and at
fast_hot it is still outside 3% at the step, so after a longer stay at
light load the 5.0 V output does not settle within 1.5 us at any corner. The peak VDDH current ratio is the largest 2 ns average of the VDDH
current with the stages staggered over the same with ALIGN = 1. At 5.0 V
and light load each charge packet is 3 to 4.5% of VOUT, which sets the
5.0 V no-load miss and the 5.0 V release's small margins.

The stage drawn in ``scripts/draw_pump_stage.py`` delivers 1.571 mA at tt,
1.326 mA at slow_cold and 1.738 mA at fast_hot into an output held 4.0 V
above its input at 30 MHz, and its branches match within 0.21% in every
extracted capacitance (``signoff run signoff/pump_stage.toml``).

Range change
------------

RANGE is taken while EN = 0, and the divider follows the latched value, so
a change takes effect at the next wake. A change from 5.0 to 9.0 V is done in
0.52 us at no load and 0.72 us at 1 mA. A change down to 5.0 V relies on the
load and the divider to discharge the output: 0.80 us from the wake to 3%
at 1 mA, and 124.5 us at no load, where a packet then takes VOUT to +5.2%
(``make range-toggle`` at tt, commit 3ded8ac, ``doc/crossings.rst``).

Curves
------

Start-up from EN with a discharged output into 9 kohm (1 mA at 9.0 V). The
first 0.2 to 0.45 us are the wake delay, while the divider closes. After
boost's release VOUT lands up to 1.2% high at tt, 1.5% high at fast_hot and
1.2% low at slow_cold, and the integrator brings it back towards the
regulation point over about a microsecond.

.. image:: datasheet/startup.png

VDDH current at tt, 100 ns of the staggered window and of the aligned
window of the peak bench.

.. image:: datasheet/peak_current.png

The drawn pump stage (``make layout_plot``).

.. image:: pump_stage_layout.png

VOUT error, ripple and the share of time the VCO runs (the burst-mode duty
cycle) against load, from the real-number model at tt with the parameters of
its model bench run (``make model-records``, ``doc/model_records.csv``). Each
run starts from a discharged output and averages from 8 to 24 us, so the
means are not the regulation bench's figures, and these curves have not been
compared with transistor runs. The model's start-up agrees with the
transistors within 3.2% at tt and 6.9% at slow_cold, and misses at fast_hot
(0.60 against 0.85 us), which ``signoff/pending`` lists.

.. image:: datasheet/model_load.png

The curves are drawn by ``scripts/plot_datasheet.py`` (``make
datasheet-plots``) from the run folders of the signoff run named above and
from the model's records. Efficiency against load is not plotted yet, since
the model does not give the supply current.
