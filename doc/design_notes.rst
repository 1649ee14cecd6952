Design notes
============

Each entry is a failure met while designing, with its cause and the fix that
went in. The run or deck that showed it is named where it is part of the
project.

Clock driver and pump stage
---------------------------

Slow transient runs
   A 20 ps maximum step cost 146 s of CPU for each microsecond of the
   three-stage chain. The step argument of ``.tran`` is ngspice's largest step,
   so the benches use 1 ns and the default trapezoidal method, which brought
   it to about 60 s per microsecond at slow_cold. Gear integration was 1.6
   times slower on the same deck.

Crowbar current in the output inverter
   With one predriver for both output devices, the light load of a floating
   main node let the crowbar current take efficiency at tt from 53.8% to
   51.5%. Each output device now has its own predriver, strong in the
   direction that turns it off, so the output stage breaks before it makes.

Level-shifter node below ground
   Gate coupling through the input NMOS took the shifter node to -0.6 V and
   forward-biased its junction to the substrate. A 30 fF MIM on that node
   holds it at -0.26 V.

Stage inputs below ground at start-up
   From a discharged output the stage inputs fell to -1.08 V, which took the
   deep n-wells and the PMOS n-wells below the substrate and put 5.73 V on a
   gate oxide. A clamp NMOS from VDDH put 5 V on its own oxide at slow_cold
   and was dropped. A diode-connected NMOS from each stage input to its output,
   inside the input p-well, now keeps the inputs above 0.66 V, limits the
   oxide to 5.37 V and shortens the start-up to 9 V at fast_hot from 521 ns to
   367 ns.

Well forward bias
   With 4 um well switches the output PMOS p+ to n-well junction reached
   0.47 V at fast_hot. The 24 um switches hold it to 0.30 V in regulation.
   During the first 100 ns of a start-up it still reaches 0.90 V, because the
   well switch lags the main node's edge.

5.0 V at 1 mA at slow_cold
   With the 12 pF segment held low, a main node swings only about
   VDDH x 10/22 = 1.36 V at slow_cold, so the output PMOS, whose gate sits on
   the other main node, has about its threshold of gate drive. The chain gave
   0.19 mA at 5.0 V with a 40 MHz stage clock (0.55 mA at tt). Both segments
   now swing in both ranges, three slots after their main capacitor, and the
   chain gives 1.07 mA at 5.0 V with a 12.5 MHz stage clock at slow_cold
   (``scripts/stage.py``).

Segment held low costs efficiency at 9.0 V
   While the segment's bottom plate was held at ground until its own edge, the
   main edge lifted the main node against it and the segment driver sank that
   charge to ground. At 9.0 V the main node then rose by only 10/22 of VDDH,
   less than the output needed, so the first packet ran backwards (-9.3 pC,
   then +39.3 pC at tt, 16.8 MHz) and the chain's efficiency at 9.0 V, 1 mA
   fell to 38.6% at tt. The segment driver now pulls up on the segment clock
   and pulls down on the main clock and leaves the plate open in between, so
   the plate follows the node. The chain gives 49.7% at tt and 45.2% at
   fast_hot.

Boosted gate over a moving input
   During a start-up the inputs of stages 2 and 3 swing by up to 3 V within a
   slot. The 4 um refresh pair left a gate at the level its input had while it
   was high, and the boost started from there, which put 5.38 V from gate to
   drain on an input NMOS at tt. A 12 um refresh pair tracks the input and
   holds the start-up oxide of the chain to 5.08 V at tt, 5.07 V at slow_cold
   and 4.91 V at fast_hot at VDDH 3.6 V.

Well junction at 5.0 V
   With the segment open, a main node jumps all of VDDH at its edge, about
   2.3 V above the stage output in the 5.0 V range. With 24 um well switches
   the output PMOS source-to-well junction reached 0.58 V at slow_cold, and
   60 um switches brought it to 0.46 V. In the park slot a main node rises only
   0.5 to 0.7 V above the stage output, less than the well switch's threshold,
   so the well followed through the source junction. A 0.1 pF MIM from each
   main node to its well lifts the well with the node (0.27 to 0.36 V on the
   chain). 0.3 pF pulled the well below the output when the node fell (0.59 V).

Stagger smeared by the slot table
   A main packet moves only when the receiving branch's partner plate falls,
   so the fall of stage 3's B plate starts two main packets in slot 3, the
   slot of stage 1's segment edge, and slot 2 holds stage 1's whole input
   packet. At slow_cold, 9.0 V, 1 mA the staggered slots carried 33 and 40 pC
   against 45 pC in the aligned slot 1, and the chain's peak ratio was 0.77.
   Faster switches made it worse (0.81 with 400 um output PMOS). A weak
   segment predriver delays and slows the segment edge by about half a slot,
   which gives 0.70 on the chain at slow_cold. The whole circuit gives 0.742
   there, still open.

Segment packet with little gate drive
   The segment packet passes after the partner node has been charged to the
   stage input, so the output PMOS had only about 1.3 V of gate drive at
   9.0 V, slow_cold, and the 120 um device took 1.84 slots to deliver 90% of
   the packet. 350 um devices take 1.50 slots and raise the 5.0 V current at
   12.5 MHz from 1.07 to 1.17 mA at slow_cold.

Main plate above VDDH at the segment edge
   The segment edge lifted the main node and pushed its charge back through
   the main driver's PMOS, 0.53 V above VDDH at fast_hot. The slower segment
   edge keeps it below 0.4 V.

Open segment plate below ground
   With the wider output PMOS the open segment plate followed its main node's
   sag to -0.51 V at 5.0 V, fast_hot. A 20 um follower from VDDH, gated by the
   inverted pull-down gate on VDD, holds it up. Gated from the 1.8 V input it
   overlapped the pull-down and cost 1.9 points of efficiency.

Drawn pump stage
----------------

Floating bottom plates
   The first LVS run found two branch-B main units with floating bottom
   plates. Each B collector had been drawn as tall as its A partner's slots,
   so plate_b's track in the top row ended above its collector. Each
   collector is now sized from its own net's slots.

Switch row asymmetry
   The first extraction gave pa 1590 fF against pb 1609 fF (1.23%). Every
   switch had its gate contact on the left, so the pb track ran over all the
   output risers while pa stopped early. The B well region and its MIM are now
   a mirrored subcell (0.71%), and the pa, na and well_a risers run on to
   their partner's track without a via, as pb's must (0.01%).

Bottom-plate slot order
   Slots ordered A, B, A2, B2 gave plate_a against plate_b a 0.65%
   difference, because the two tracks had different neighbours. The mirrored
   order a2, a, ga, gb, b, b2 gives 0.10%.

Main nodes and plates coupled across the array
   With the extracted stage, efficiency at 9.0 V and 1 mA fell from 49.5% to
   43.2% at tt and to 38.1% at fast_hot. The met5 top-plate straps crossed
   each row over the other branch's plates (pa to pb 376 fF), and each row's
   met2 bottom-plate tracks ran under other nets' plates (98 to 137 fF
   between the branches' plates). Top plates now join their diagonal
   neighbours through the gap corners, branch A on met4 and B on met5 in the
   left half and swapped in the right half. Bottom plates reach sideways on
   met3 to met2 spines in the column gaps, A's in the even gaps and B's in
   the odd ones. pa to pb is now 101 fF, about 35 fF of it between
   neighbouring plates and 37 fF inside the cross-coupled output PMOS, and
   the branches' plates couple by 12 to 15 fF. Each plate keeps 156 to
   181 fF to the substrate, against 82 fF (main) and 99 fF (segment) for the
   bare met3 plates alone.

Thin supply wires
   The first draft used 0.4 um met2 for supplies, outputs and the main nodes,
   about 30 ohm that a capacitance-only extraction never shows. They are now
   2.4 to 3 um wide with via arrays.

Error amplifier, comparators and divider
----------------------------------------

Amplifier current while disabled
   With its output pulled low and fb high, the amplifier drew 54 uA through
   the input pair. A PMOS header on the load, switched by EN, takes it to
   60 pA at tt.

False boost at a wake
   The comparator's load came on while its bias ramped up from the parked
   state and gave a boost pulse about 17 ns after EN rose. The first stage now
   parks high and the second low, which also leaves no supply path while
   disabled.

Comparator delay
   After that change the input pair's drain capacitance sat on the fast node
   and the delay reached 21 ns at slow_cold. Core cascodes bring it to 13 ns.

Disconnect latched open
   A pull-up on the upper gate, gated by the middle node, held the stack open
   after EN rose. It was removed, and the 10 Mohm resistor alone opens the
   stack.

Slow closing
   With only the static sink the disconnect took 95 to 108 ns to close at
   slow_cold. A one-shot sink of about 90 ns after EN rises closes it in 25 to
   34 ns (67 ns at slow_cold in the 5.0 V range).

Sink node at 13 V
   The channel charge of the sink gates lifted the floating node between the
   two sink NMOS to 13 V at the EN edge. A 53 fF MIM on that node absorbs it.

Tap 1.4% low after closing
   The poly's own capacitance to substrate, unequal edge effects on MIMs of
   different sizes, and an NMOS dummy switch that could not pass 2.2 V left
   the tap 1.4% low at fast_hot. Unit-cell MIMs, a transmission-gate dummy and
   23 fF more on the top section fix it.

Amplifier gain at a low output
   The gain falls under 40 dB below about 0.46 V of output at slow_cold and
   0.65 V at fast_hot, from the drift region of the g5v0d10v5 input pair.
   Taking the pair from W/L = 0.5 to 0.125 did not move it, so the limit is
   the drain and not the tail. At fast_hot the 0.1 mA points sit at 0.62 to
   0.64 V, with 38.8 to 40.6 dB.

Steering by comparator
   A replica comparator switching a fixed 150 uA overshot the stop target by
   140 mV at tt, because the replica's drain had to recharge before the
   inverter flipped, and its reset device could not hold the node while boost
   was high. Each side now steers with 20 to 80 times the difference between
   replica and reference currents, slews at 4 to 8 V/us and settles onto its
   target.

Start-up landing at the corners
   Boost steers the compensation node onto a fixed replica current, which
   lands 19 mV above the 1 mA control at tt, 15 mV above at fast_hot and
   14 mV below at slow_cold, because the stage's charge per period and the
   ring's rate per unit of current move apart over the corners. The 40 pF
   integrator then moved the node about 1 mV/us, so after a start-up at
   fast_hot VOUT sat at +1.6% with ripple peaks above 9.18 V until past
   2.6 us (start-up bench lengthened to 2.6 us). Doubling the 9.0 V resistor
   brought every start-up inside 2% but left 45.5 degrees at slow_cold,
   0.1 mA. An integrator whose tail is a replica of the VCO's control device
   now adds a current that follows the stage clock, and the 9.0 V resistor is
   1.5 times longer. Its first version switched its tail with boost, and the
   pair's sources jumping at boost's release pulled the VCO control 100 mV
   down through the gates, so boost tripped six more times at slow_cold
   (1.97 us). With its outputs switched instead and the original resistor,
   the tt peaks came within 0.3 mV of 9.18 V. The final circuit senses the
   9.0 V section of the resistor, so its gates load the VCO control less,
   and sets the steering target at 0.93 IBIAS.

Integrator gain at the ends of the range
   The integrator's first version held 40 dB only from 0.87 to 1.11 V of
   output at fast_hot. The boost steering's output switch (l = 0.15) leaked
   100 nA into the node at 85 C, and above 1 V the pair ran out of headroom
   under its l = 4 loads at slow_cold. The switch is now l = 0.5 and the loads
   are 16/2.

Release after a start-up
   After a start-up into 1 mA at fast_hot and a release to 0.1 mA, the node
   had to fall about 150 mV, which the amplifier's 0.5 uA does in 100 us, so
   VOUT rode the stop threshold with peaks of 3.6%. Stop now sinks four
   times the VCO's control current from the node in the 9.0 V range, so each
   excursion above the threshold takes the node down in proportion to its
   length, and the sink fades as the rate falls. The same sink at 5.0 V
   took the node to 0.67 V during the light-load part, and the 1 mA step
   that followed reached 5.9% at fast_hot. There the sink is one copy of the
   control current: the 5.0 V release at fast_hot went from 5.07% to 4.99%
   and its step from 4.98% to 4.17%.

Boost steering after a release
   Once stop had taken the node down after a release, the 1 mA step that
   followed found it at 0.70 V, and boost pulses of 25 ns moved it 1 mV
   each, because the steering mirror started from VDD and took about 50 ns to
   conduct. The mirror is now biased while EN is high and only its output is
   switched.

Compensation resistor lengths
   The first lengths assumed a lower sheet resistance. res_xhigh_po at
   w = 0.35 um is about 7.3 kohm per um, so the resistors came out at 285 and
   714 kohm, the crossover sat at a third of the stage clock and the margin
   was 10 degrees at 9.0 V, 0.1 mA.

Window thresholds above VREF
   A string on VREF cannot give a stop threshold 2% above VREF. The
   regulation point is taken at 75/77 of VREF from the comparator's string,
   and the divider has 77 units, so both settings stay exact ratios.

Comparator pair in triode
   With the cascode gates on a string node near 0.95 V, the thick-oxide pair
   had about 0.1 V across it and the first stage gained only 3. The cascodes
   take their gate from VREF.

Comparator threshold moved with the corner
   A PMOS mirror load feeding a common-source second stage tripped where the
   second stage matched its current sink, which moved the threshold by 2.7 to
   5 mV between corners. Poly loads and a differential second stage now trip
   at the first stage's balance, within 0.03% over corners.

PMOS loads dominated the offset
   The low-Vt PMOS loads gave a threshold sigma of 4.5 mV. Poly loads of
   280 kohm replaced them.

Disabled current through the parking devices
   A pull-up on the mirror node and a pull-down on the output conducted
   137 uA through the second-stage pair, whose gates sit at VDD while
   disabled. They were removed, since with IBIAS off every branch is off and
   wake holds the outputs low.

Threshold dragged by the fast ramp
   Coupling through the cascode gates and the pair's gate capacitance pulled
   the boost threshold 1.6 mV along with a 1 mV/ns ramp and added about 2 ns
   of delay. The cascodes moved to VREF and each threshold got a 1 pF MIM.

Tap 4% low after closing
   With the 10 uA string, the 350 fF tap load on the 18-unit tap left the tap
   4.5% low at 100 ns. The top section got 132 fF of trim above the exact
   ratio.

Regulation point late at the wake
   The comparator's string starts at VREF while disabled and takes about
   300 ns to reach its ratio, through the coarse cells' own capacitance, so
   the regulation point was still 0.6% off when a 150 ns wake delay ended. The
   amplifier's proportional path turned that into 50 mV of VCO control, the
   output overshot to 9.25 V at the wake, and the stop side threw the
   compensation node to its stop target. Smaller tap filters left it 0.43%
   off at 150 ns. The wake delay is now about 300 ns, where the regulation
   point is within 0.08% (tt).

Tap low for a microsecond after closing
   The divider's capacitive ratio sat 1.7% (5.0 V) and 1.1% (9.0 V) below
   its resistive ratio at closing, because the amplifier and comparator gates
   on the tap were more than the 350 fF dummy. The error decays through the
   string with a time constant near 1 us, so at the wake the comparators saw a
   5.0 V output 1.4% low. Boost fired at 0.1 mA and one burst at the top rate
   put VOUT 12% high (load_step at tt, 5.0 V). The dummy now equals the tap
   load (467 fF) and the trim is 202 fF, found from the divider's closing
   transient with small added capacitors. The tap then starts within 0.2% of
   its final value at tt, 0.8% at slow_cold and 1.4% at fast_hot, where the
   gate capacitance moves against the MIMs.

Boost burst at 5.0 V
   At 5.0 V each packet is about 3% of VOUT, and a burst at the top rate put
   four of them past the stop threshold before the stop comparator halted the
   ring. Boost now reaches the top rate only in the 9.0 V range. Three
   attempts at the 5.0 V step (load_step at tt): the divider fix alone gave
   9.6% (overshoot), boost without the top rate at 5.0 V 8.2% (undershoot,
   the steered ring takes about 130 ns to catch up), and a half-rate clamp
   under boost 8.6% with a boost-stop relaxation and a 6.9% release. The
   second stays.

Stop comparator offset
   The stop threshold's sigma was 0.21% over 30 samples against 0.167%. A
   pair twice as wide gave 0.18% but slowed both comparators to 13.9 ns.
   Twice the tail current with 140 kohm loads gave 0.11% at 11.3 ns, and a
   5 uA second stage 0.14% at 10.4 ns. A pair of w = 72 um with these
   currents gives 0.15% at tt and 0.18% at fast_hot, with delays of 8.3 to
   9.0 ns, for 14 uA more supply current (window bench, 30 samples at each
   corner).

Setpoint bench operating point
   A DC sweep of VOUT over the divider found no operating point: the poly
   model's voltage coefficients overflowed and left singular nodes in the
   string. The setpoint bench holds the amplifier output at mid-range and
   servoes VOUT, from an initial condition near its end point, to zero output
   current, so the 40 pF compensation plays no part and a sample costs about
   8 s of CPU.

VCO
---

PMOS mirrors at minimum length
   At fast_hot the copy of the bias that feeds the NMOS side carried 2.3
   times its reference, because its drain-source voltage differed. Mirrors at
   L = 0.25 um hold the copies within 10%.

Unequal pull-up and pull-down currents in the ring
   The stages tripped at their thresholds instead of on the starved current,
   and the top rate spread by 1.56 to 1.76 between corners. Pull-down at 0.9
   of the pull-up brought the spread to 1.15.

Offset subtracted from the control current
   A large fixed offset kept the ring dead at fast_hot up to 0.9 V of control.
   With the exponential law the offset branch went altogether, and the
   control device (thick-oxide NMOS in weak inversion) starves the ring
   directly.

Trim current at the clamp
   A trim current injected at the top clamp fought the control path and the
   ring barely ran at fast_hot. It was removed.

Top rate after the offset branch went
   Without the offset branch the top rate was 426 MHz at slow_cold. The ring's
   starving devices went from 1.4 to 1.7 times the mirror, which gives 490 MHz
   at full control and 517 MHz under boost.

Longer first buffer inverter
   Lengthening the clock buffer's first inverter to L = 0.5 um, to cut its
   crowbar current on slow ring edges, loaded the ring and slowed it by 5%. It
   was put back. At fast_hot the VCO still draws 8.5 uA at 4 MHz.

Knee below the clamp
   The law is a decade per 108 to 157 mV up to about 100 MHz. At the 1 mA
   points it flattens to 175 to 310 mV per decade, where the clamp and the
   ring's own delay round the curve, so the crossover at 1 mA falls to 0.04 to
   0.08 of the stage clock.

Boost above the control top
   Under boost the switch lifts the clamp's drain to about 1 V, so the top is
   657 MHz at fast_hot against 606 MHz at full control. With 205 kohm on the
   boost gate the shortest slot after a boost edge was 1.24 ns at fast_hot;
   410 kohm gives 1.31 ns.

One wide clamp device
   A single W = 8 um clamp ran 7% above twice the W = 4 um bias diode, from
   narrow-width effects. Two W = 4 um copies match it.

Ring stuck at its wake
   In two whole-circuit runs at fast_hot the pump never started: with every
   ring node near 0.92 V the ring sat at its metastable point. When ready
   rose, the first stage's NMOS stack below it, parked at 0 V, shared charge
   with n1 before the ring had current and left n1 near mid-supply. The
   stack is now held at VDD while parked.

Top rate after boost's release
   The boost gate's RC also slowed its fall, so the ring ran near its top
   for about 12 ns after boost fell, each nanosecond adding about 0.1% to
   VOUT at the end of a start-up. The gate is now discharged at once when
   boost falls.

Light-load control at the 5.0 V step
   At 5.0 V and 0.1 mA every packet trips stop, VOUT rides 1 to 4% above its
   setting, and stop's sink and the amplifier take the compensation node on
   down towards the light-load control, a decade of rate below the 1 mA one
   (0.68 V against 0.79 V at fast_hot, 3 us after the release). Boost
   steers the node back at about 3 V/us but does not take the ring to its
   top at 5.0 V, so after a step 3 us into the light load (load-step deck
   with tstep 5.3 us) the first packet came 85 ns after the step and VOUT
   fell 6.07% at fast_hot (commit 533b6e2). Kicks held for the whole of
   boost, which sink a fixed current from the ring's mirror: 0.25 IBIAS gave
   3.91% at fast_hot and 4.44% at tt, 0.5 IBIAS 4.18 to 4.37% at fast_hot
   over four step times, and one IBIAS 3.97 to 3.99% over three, but with
   it a 5.0 V start-up at no load at fast_hot peaked at +7.71% (+5.70%
   before) and sat at +5.7% 3 us after EN (a start-up run from a discharged
   output, not kept as a bench). The kick of one IBIAS now ends within
   boost, after 90 to 170 ns (an RC one-shot on boost): 3.99 to 4.01% at
   fast_hot, 3.84% at tt and 3.43% at slow_cold, and that start-up peaks at
   +5.66%.

Loop bench
----------

Ring oscillators in one deck
   Twenty rings in one transient, one for each control voltage, ran for 19
   CPU-minutes without finishing, because every ring's edges set the step for
   all of them. One ring per run, with the step at a fiftieth of the expected
   period, takes 3 to 10 s a point.

Pump line extrapolated
   A straight line of current through two rates gave 13 MHz for 0.1 mA at
   9.0 V instead of about 20 MHz, because the charge per slot falls slightly
   with the rate. Below the slower run the bench holds its charge per slot.

Flat top
   At the clamp the rate is flat within the measurement (567.9 then
   567.8 MHz at fast_hot), and the rising-curve check failed. The law is taken
   only up to where the curve stops rising.

Whole-circuit benches
---------------------

Poly resistors set the cost of a transient
   The same 0.5 us of the whole circuit at tt took 145 s of CPU with the
   kit's res_xhigh_po and 64 s with plain resistors of the same values, so
   the 122 behavioural resistors of the first design cost more than half of
   every run. The droop comparator's 40-unit string went with the window
   comparator, and new blocks keep their poly count low.

Strings as long sections
   The divider's 77 units are now three sections and the window comparator's
   39 cells five, each as long as its units in series with their heads. The
   load-step bench at tt fell from 8.3 to 5.0 CPU-minutes for its two runs.
   Fewer heads also moved the body-bias error of the poly, so the divider's
   trim was set again.

Extracted stage with one device per finger
   Magic's netlist of the drawn stage has 390 MOS fingers against 101 devices
   in the schematic, and a whole-circuit run took 3.6 times as long on it.
   ``scripts/merge_fingers.py`` merges fingers with the same terminals and
   length into one device, which is exact with capacitance-only extraction,
   and the runs take 1.3 times the schematic's time.

Timestep too small with the drawn stage
   With the drawn stage's extraction, the fast_hot runs in the 5.0 V range
   stopped with "timestep too small" at 73 ps in the sequencer's output
   bridge, before EN rose. A shunt to ground on every node did not help. The
   regulation and load-step decks then moved to Gear integration, and those
   runs complete (4.96% for the 5.0 V step at fast_hot). Every run of the
   configuration now uses it.

trtol set to 1 by the sequencer
   ngspice drops trtol to 1 in any circuit with XSPICE devices, so the
   configuration's trtol of 10 never reached a whole-circuit run, and at 205
   CPU-minutes the signoff run was over its 150. Setting ``xtrtol`` restores
   it. At 7 the slow_cold peak ratio read 0.859, against 0.741 to 0.744 with
   tight tolerances (reltol 1e-3, trtol 1, trapezoidal or Gear), so the
   ripple and current peaks were being stepped over. At 3 it reads 0.7415 and
   the start-up at tt matches the tight run within 0.1%.

Idle steps of 1 ns
   The no-load and supply runs spend most of their time with the VCO
   stopped, where the default largest step of 1 ns set the cost (about 3
   CPU-minutes per run). Steps of up to 10 ns there give the same means
   within 0.02% in a quarter of the time, so the 5.0 V no-load window now
   spans 20 us and counts whole packet periods at fast_hot too.

Stress steps of 0.1 ns
   The stress run limited its steps to 0.1 ns and took 13 CPU-minutes a
   corner. At 1 ns the oxide and drain-source figures at tt were the same to
   0.1 mV in under half the time, since the step control already resolves
   every edge.

Start-up runs past the start-up
   The start-up bench ran to 1.9 us at every corner, although VOUT settles
   at 0.79 us at tt. The deck now stops once VOUT has stayed within 2% for
   300 ns, checked every 100 ns after its first entry, which saves about a
   third of the bench and leaves the figures unchanged.

Start-up figure from the record's last nanoseconds
   With that stop rule the fast_hot record ended at 1.9 us with VOUT inside
   2% for only its last 20 ns, and the measure took the last exit, 1.88 us,
   as the start-up time. The last exit moved with the end of the record
   (2.58 us for a record to 2.6 us). The deck now runs to at least 2.3 us and
   on until VOUT has held the band for 300 ns, and the measure gives no
   figure for a record that has not held it for 300 ns before its end.

Release and step from initial conditions
   The load-step bench started its compensation node at tt's 0.1 mA value at
   every corner, so its release at fast_hot followed a state that no use of
   the macro leaves. It now starts up into 1 mA from a discharged output,
   releases to 0.1 mA at 2.3 us and steps back to 1 mA at 3.8 us.

Stop steering at a wake overshoot
   The stop side first steered the compensation node down to a target near
   half the 0.1 mA rate. At 1 mA the overshoot after each wake tripped it, the
   node fell to 0.74 V against the 0.91 V operating point, and boost pulses of
   20 ns could not bring it back, so the regulation window at tt was a
   boost-stop relaxation with 330 mV of ripple. With the stop side halting the
   VCO only, the same run regulates linearly (148 mV). The stop side now
   sinks in proportion to the VCO's control current instead (Release after a
   start-up).

Light-load wake overshoot
   At 0.1 mA and no load the output dips about 0.8% at a wake, from the
   divider's compensation capacitors as the disconnect closes and from the
   load during the wake delay. The VCO starts at the slow light-load rate, so
   boost trips, and one burst at the top rate adds 0.3 to 0.6 V (+4.5% at
   9.0 V and +10% at 5.0 V at tt before the load step) that the light load
   removes only slowly. The dip came from the divider's tap, which read 1.4%
   low for a microsecond after closing (Tap low for a microsecond after
   closing). With that fixed, no wake trips boost at 0.1 mA, and what remains
   at 5.0 V is the size of each packet (3 to 4.5% of VOUT at light load).

Step after a short stay only
   The load-step deck stepped back to 1 mA 1.5 us after the release, while
   the 5.0 V control node was still falling, and there the step passed with
   4.03% at fast_hot. The 5.0 V step rows now also run the step 3 us after
   the release (tstep 5.3 us). The settling script takes the release and the
   step from the recorded load current, so the deck's times are stated once.

Settling time as a lower bound
   Where VOUT was still outside 3% when a load-step window ended, the script
   printed the window's length as the settling time, which met the 1.5 us
   limit without settling. It now prints no settling time there.

Disabled current read too early
   With the disabled window 1 us after EN fell, VDDH still carried 0.91 uA
   while the disconnect opened, and supply_disabled read 1.01 uA. After 2 us
   it reads 0.60 uA at tt.

Wake overshoot from the initial condition
   With the compensation node started at 0.95 V, above the 0.91 V that gives
   the 1 mA rate at tt, the output rose to 9.35 V after the wake, the stop side
   steered the node to its stop target, and the window was a boost-stop
   relaxation with 340 mV of ripple. ``benches/operating_point.spice`` starts
   the node at the control of the load's rate from the loop bench.

Each analysis run twice
   In batch mode ngspice runs the netlist's analysis again after a
   ``.control`` block, which doubled the CPU time of every bench that writes
   its waveforms. Each such block now ends with ``quit``.

Regulation from the wake
   With the amplifier output held low until EN rises, its 30 pF compensation
   slews at about 0.33 V/us, so for the first 3 us the droop comparator alone
   held VOUT, about 2.7% low with 0.31 V of ripple. The regulation benches now
   start the compensation node near its operating point, and turn the load on
   once the wake delay has passed.

Sequencer cosimulation
----------------------

Several Icarus tops
   Without ``-s sequencer`` every unused cell model of the kit's Verilog
   becomes a top level, and ivlng takes the first top it finds. The Makefile
   names the top.

Time reversal between ngspice and Icarus
   With 50 ps of delay in the input bridge, the analog solver fell behind
   Icarus after a clock edge and ngspice printed "time reversal in Icarus Shim
   VPI" dozens of times in the first microsecond, which voids the run. The
   input bridge now switches 1 ps after its crossing, and a 3 us run at tt is
   free of the message.

Sequencer timing
----------------

Outputs late at the slow Liberty
   Each output must settle within half a slot, leaving the rest to the level
   shifters and drivers of the pump. At the slow Liberty (ss, 100 C, 1.60 V)
   the first mapping used set flops for the clocks parked high, whose rising
   output takes 1.2 to 1.5 ns there (setup slack -0.41 and then -0.66 ns at
   2.083 ns). Larger reset flops were slower still (dfrtp_4, -0.33 ns). Reset
   flops with an inverter left -0.094 ns, of which 0.19 ns was the port
   buffer that the flow inserts. The outputs drive one inverter each beside
   the block, so the flow leaves the ports unbuffered (``DONT_BUFFER_PORTS``).

Timed at the budget, not at the VCO's top
   The slow Liberty was timed at 2.083 ns, the architecture's 480 MHz budget
   (+0.020 ns), but under boost the VCO runs at 517.5 MHz at slow_cold
   (``make vco-top``), and there the same routed result gave -0.055 ns: a
   reset flop's falling Q (0.87 ns) and its inverter to the ckb2[0] port. The
   flow now times the slow Liberty at 1.932 ns. Plain flops holding the
   complement, through a NAND with a reset wake flag, left -0.377 ns: the
   timer still times the flag's falling Q, and the shared flag took a
   buffer. The outputs parked high from the kit's scan set flop (Q rises in
   0.71 ns) left -0.027 ns, because the flow repaired against the fast
   corner's 1.31 ns, at which no slow path can be met, and put a buffer on
   the worst port. Decoding those outputs from the ring alone put an or4 of
   1.17 ns before the flop (-0.642 ns). The flow now repairs against the slow
   corner's period, to 0.1 ns of slack: the first RTL then reaches
   -0.002 ns, and with every output from a kit scan flop (set or reset, scan
   input off) the slack is +0.114 ns, and +0.048 ns timed at 1.866 ns (3.4%
   shorter).

Model
-----

Start-up at fast_hot
   Before the start-up landing was mended, the model read 0.60 us against
   1.88 us at fast_hot, a figure that the end of the transistors' record set.
   The transistors now start up in 0.85 us there and the model in 0.60 us
   (29.7%). After boost's release the transistors' VOUT sits about 0.1 V
   above the model's and its ripple peaks stay above 9.18 V until 0.85 us.
   A pump pipeline of half a stage period, the divider's dynamic ratio and
   the comparator's release were each tried in the model and ruled out. The
   missing charge, about one packet, is not found yet, and the row stays
   open.
