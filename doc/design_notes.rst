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

Sequencer cosimulation
----------------------

Time reversal between ngspice and Icarus
   With 50 ps of delay in the input bridge, the analog solver fell behind
   Icarus after a clock edge and ngspice printed "time reversal in Icarus Shim
   VPI" dozens of times in the first microsecond, which voids the run. The
   input bridge now switches 1 ps after its crossing, and a 3 us run at tt is
   free of the message.
