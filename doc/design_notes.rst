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
   the other main node, has about its threshold of gate drive. The chain gives
   0.19 mA at 5.0 V with a 40 MHz stage clock (0.55 mA at tt). This is open
   and listed in ``signoff/pending``. A boosted PMOS gate refreshed to the stage
   output would fix the drive but puts about twice VDDH on the PMOS oxide
   during start-up, so it was not taken.

Error amplifier, droop comparator and divider
---------------------------------------------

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
   The gain falls under 40 dB below about 0.46 V of output (0.64 V at
   fast_hot), from the drift region of the g5v0d10v5 input pair at 1.2 V.
   Not fixed, since the VCO stops below about 0.63 V at tt anyway.

Setpoint bench operating point
   A DC sweep of VOUT over the divider found no operating point: the poly
   model's voltage coefficients overflowed and left singular nodes in the
   string. The setpoint bench now starts from zero and lets a bench servo move
   VOUT until the amplifier output sits mid-range.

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
   A large fixed offset kept the ring dead at fast_hot up to 0.9 V of control,
   after which it rose at 4.5 GHz/V. The balanced ring needs only 0.5 to 2 uA
   of offset, and the gain is now near 1 GHz/V at every corner.

Trim current at the clamp
   A trim current injected at the top clamp fought the control path and the
   ring barely ran at fast_hot. It was removed.

Hard boost switch
   Switching the clamp in at once made the first periods after a boost 45%
   short at fast_hot (1.14 ns). An RC of 205 kohm and 22 fF on the boost gate
   gives 1.48 ns. At tt the shortest period after a boost is still 1.38 ns,
   under the 1.6 ns at which the logic is meant to be timed, so the flow must
   cover about 1.35 ns at its fast corner.

One wide clamp device
   A single W = 8 um clamp ran 7% above twice the W = 4 um bias diode, from
   narrow-width effects. Two W = 4 um copies match it.

Whole-circuit benches
---------------------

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
