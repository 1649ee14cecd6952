# stimpump

stimpump is an on-chip positive high-voltage supply for the electrode drivers of an implantable neural stimulator. It pumps a 3.0 to 3.6 V rail (VDDH) up to a regulated 9.0 V or 5.0 V on VOUT, holds it with 200 pF of on-chip MIM capacitance and sleeps between stimulation bursts. It is a hard macro on SKY130: g5v0d10v5 MOS (the NMOS in deep n-well) wherever VDDH or a pumped node reaches, core MOS in the VDD domain, cap_mim_m3_1, res_xhigh_po and sky130_fd_sc_hd for the logic.

```
              VREF    RANGE                      EN  ALIGN  RANGE
                |       |                         |    |      |
   VOUT --[divider]--+--+--> error_amp ---+--> vco --> sequencer (12 slots, VDD)
     ^   (open when  |        (VDD)    ^  |   (VDD)        |  18 stage clocks
     |    EN = 0)    +--> window_comp -+--+ boost, stop    v
   VOUT <-- stage 3 <-- stage 2 <-- stage 1 <-- VDDH (2 nH, 0.5 ohm)
            (each pump_stage holds its six drivers, flying and gate capacitors)
```

Three cross-coupled stages are driven by four-phase non-overlapping clocks. Each branch's flying capacitor is split into a 10 pF main and a 12 pF segment, and the segment's bottom plate rises three slots after the main plate's, so each transfer lands as two packets and each VDDH edge charges about half the capacitance. Regulation is pulse-frequency. A five-transistor OTA compares the divided output with a regulation point at 75/77 of VREF and sets the control of a five-stage ring VCO, whose rate rises about a decade per 110 to 160 mV, so the loop's crossover follows the stage clock from 0.1 to 1 mA. The compensation resistor is switched with the latched range. A window comparator on the same tap steers the compensation node up when the output falls 1.5% below its setting. In the 9.0 V range it also pulls the VCO to its top rate; at 5.0 V it adds one IBIAS to the ring's control current for the first 90 to 170 ns, so that a step from light load does not wait for the steering. It halts the VCO when the output rises 2% above, and the stop side then also sinks from the compensation node in proportion to the VCO's control current, four times as much in the 9.0 V range as at 5.0 V. In the 9.0 V range a second pair integrates the compensation resistor's voltage into the node with a tail that copies the VCO's control current, so the integrating rate follows the stage clock and a start-up's landing is pulled onto the corner's own 1 mA control within a microsecond. A wake delay of about 300 ns holds the VCO and gates both comparator outputs until the divider and the regulation point have settled. The sequencer staggers the three stages by one slot, so no two stages charge their capacitors at once and the peak VDDH current falls. ALIGN puts the stages on the same slots for comparison. The technique follows *Design of High-Voltage Generator with Low Supply Peak Current for Biomedical Applications* (W.-H. Cheng), Chapter 3.

## Ports

| pin | kind | function |
|---|---|---|
| VOUT | output | 9.0 V (RANGE = 1) or 5.0 V (RANGE = 0), 0 to 1 mA, 200 pF inside |
| VDDH | supply | 3.0 to 3.6 V, pump and clock drivers |
| VDD | supply | 1.8 V, amplifier, comparator, VCO, sequencer, level-shifter inputs |
| VSS | ground | substrate |
| EN | VDD logic | 1 runs the macro; 0 parks every switch, stops the VCO and opens the divider |
| RANGE | VDD logic | output setting, taken by the sequencer while parked; the divider follows the latched value, so a change takes effect at the next wake |
| ALIGN | VDD logic, test | 1 aligns the three stages, taken while parked |
| VREF | analog input | 1.200 V from the SoC reference, loaded by about 1.5 uA while EN = 1 |
| IBIAS | analog input | 5 uA into the macro, off while EN = 0 |

## Blocks

| block | file |
|---|---|
| pump stage, with its segment drivers | `spice/pump_stage.spice` |
| pump stage layout (klayout.db), drawn into `build/gds/` | `scripts/draw_pump_stage.py`, picture by `scripts/plot_layout.py` |
| extracted stage with its fingers merged | `scripts/merge_fingers.py` (`make extracted`) |
| clock drivers, main and gate size | `spice/clock_driver.spice` |
| error amplifier with boost steering | `spice/error_amp.spice` |
| window comparator and regulation point | `spice/window_comp.spice` |
| VCO with wake delay | `spice/vco.spice` |
| divider, range switch, disconnect | `spice/divider.spice` |
| sequencer | `rtl/sequencer.sv`, synthesised by `scripts/synth_sequencer.tcl` |
| sequencer in ngspice (d_cosim with Icarus) | `spice/sequencer_cosim.spice` |
| real-number model for Icarus, and its testbench | `model/stimpump.sv`, `model/stimpump_tb.sv` |
| sequencer through the stock OpenROAD flow, timed at each Liberty corner | `flow/sequencer/`, run by `scripts/flow.py` (`make flow`) |
| sequencer testbench and reset test in Icarus, on the RTL and the netlist | `benches/sequencer_tb.sv`, `benches/sequencer_reset_tb.sv`, run by `scripts/logic.py` (`make logic`) |
| top level | `spice/stimpump.spice` |

The pump stage is drawn. Its layout has the 48 MIM units of one size in a common-centroid checkerboard of the two branches, the six drivers beside the array with bottom-plate wires of equal length, and the switches above, each region in its own well and guard ring. Every whole-circuit bench simulates the three stages from the stage's extracted netlist (capacitance only), and the other blocks from their schematics with junction areas and estimated wire loads. `signoff/pump_stage.toml` holds the drawn stage to DRC, LVS and its two rows.

![pump_stage layout](doc/pump_stage_layout.png)

The datasheet, with the electrical characteristics over the corners and the main curves, is `doc/datasheet.rst`.

## Model

`model/stimpump.sv` is a real-number model of the macro for Icarus (`iverilog -g2012`). EN, RANGE (`range_select`) and ALIGN are logic inputs, VDDH and the load current are real inputs, and VOUT is a real output. The analog nodes advance by a fixed step of 50 ps, a tenth of the shortest slot, and every corner figure comes from `stimpump_parameters.svh`, which the model bench writes from block simulations at the corner.

The pump is the three-stage chain's charge per slot q(f, VOUT). It is linear in the slot rate above half the top rate and flat below, and its VOUT dependence comes from chain runs at the top rate with VOUT held at 2, 5, 8 and 9.3 V. A higher VDDH shifts it by four times the change. The charge reaches the output as packets at the output stage's slots, a main packet (10/22 of a branch's charge) and a segment packet three slots later (12/22), each decaying with the transfer time constant, so the model's sawtooth follows the transistors'. While the chain runs, it stores 1.5 times a stage's flying capacitance per volt of VOUT rise, because stage k's top plates sit on average (2k - 1)/6 of the way to VOUT. While the chain is parked, a DC current from VDDH flows through it into VOUT (at tt about 9 mA at 0 V, 0.1 mA at 1.3 V and nothing from 2 V), which is what charges the output to about 1.2 V before the wake.

The VCO law is log-linear between simulated points in 50 mV steps over the working range, clamped at the top. In the 9.0 V range boost takes the VCO to its boost top rate, and after boost falls the rate leaves the top within a period in the block run, so the model lets it fall at once. At 5.0 V boost adds the kick's rate, taken with the control at 0 V, for the kick's length after each rising boost edge. Stop halts it. The error amplifier is its output current against the tap with the output held, shifted by the tap at which its DC sweep holds the present output, so its finite gain, offset and output current limit come from the two sweeps. It drives the control node, which connects through the compensation resistor of the latched range to the 40 pF capacitor. While boost is tripped, the steering current measured in a block run with boost asserted charges that capacitor (about 225 uA, 5.6 V/us at tt). In the 9.0 V range the integrator adds its transconductance times the voltage across the resistor, except while boost is tripped, and while stop is tripped the range's sink discharges the capacitor, each as a table against the node's voltage from a block run. The window comparator takes its thresholds and delays from `benches/window.sp`'s circuit, with a longer release of boost (11.9 ns against 9.0 ns at fast_hot) measured with the tap rising from far below, as at the end of a start-up. The wake delay, the divider ratio and string current, the compensation parts and the output capacitance (the 200 pF MIM, the extracted stage's output capacitance and the wire) come from block runs and the cells netlist at the corner. RANGE and ALIGN are taken only while EN = 0.

| model parameter | block simulation |
|---|---|
| VCO law and top | `vco_rate` of `scripts/loop.py`, control from 1.3 V down until the rate is below 30 MHz |
| boost top rate, its decay, wake delay, steering current | error amplifier and VCO with boost asserted 10 ns after EN and released at 0.6 us |
| 5.0 V kick rate and length | VCO in the 5.0 V range with its control at 0 V and boost rising after the wake |
| integrator transconductance | error amplifier with the compensation node held and swept, the output held 5 mV above and below it |
| stop sink in each range | error amplifier with stop asserted and the compensation node falling from 1.3 V |
| charge per slot, transfer time constant | `pump_current` of `scripts/loop.py`: the chain at the boost top rate at four held VOUT, and at half that rate at 9.0 V |
| current through the parked chain | the chain with its clocks parked, VOUT swept at DC |
| thresholds, delays, regulation point | `benches/window.sp` and a tap rising at 1.5 mV/ns from 0.3 V |
| amplifier | DC sweeps of the tap, one of the output and one of the output current with the output held at VDD/2 |
| divider | operating point in each range |
| compensation resistors and capacitor, output MIM, flying capacitors | the cells netlist's devices simulated on their own |

The model leaves out the filling of the stages' internal nodes in the first periods after the wake, the sequencer's park release (stage 3's first packet comes at its own slot 1), the ring's halt position, the kick's partial length after a short gap between boost pulses, the divider's closing delay and its ratio error while VOUT moves, the supply's inductance and resistance, and the VDDH ripple.

`scripts/model.py` is the model bench. At each corner it runs those block simulations, writes the parameters into its run folder, runs the model through the start-up of `benches/startup.sp` (EN with a discharged output, 9.0 V range, 9 kohm) and the whole circuit through the same deck, built as `scripts/stress.py` builds its own, and measures both with `scripts/measure.py`'s definition (the time after the EN edge from which VOUT stays within 2% of 9.0 V). The model's record is cut where the deck's stop rule would end the run.

## Results

The figures of `signoff/stimpump.toml` are from one `signoff run` of commit 501a0dc, in which every whole-circuit run simulates the drawn stage's extraction. Corners are tt (1.8 V, VDDH 3.3 V, 27 C), slow_cold (ss, 1.71 V, 3.0 V, -20 C, res and cap high) and fast_hot (ff, 1.89 V, 3.6 V, 85 C, res and cap low). The waveform below is the regulation run at tt, 9.0 V and 1 mA on the schematic stage of commit 9285c4e (`make sim` repeats the run on the present design).

![VOUT and stage clocks at tt](doc/vout_tt.png)

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_tt (9.0 V, 1 mA) | within 3% | -1.14% | | | met |
| vout_accuracy, 9.0 V, 1 mA | within 3% | -1.14% | -1.81% | -0.29% | met |
| vout_accuracy, 5.0 V, 1 mA | within 3% | +1.44% | -0.34% | +2.17% | met |
| vout_accuracy, 9.0 V, no load | within 3% | +2.18% | +1.45% | +2.45% | met |
| vout_accuracy, 5.0 V, no load | within 3% | +2.47% | +3.18% | +3.45% | not met |
| efficiency | at least 40% | 43.7% | 44.0% | 43.3% | met |
| ripple | at most 250 mV | 75 mV | 119 mV | 134 mV | met |
| setpoint_mismatch (30 samples each range, tt) | within 3% | -1.84% to +1.32% | | | met |
| startup (into 9 kohm, held 300 ns) | at most 2 us | 0.79 us | 1.27 us | 0.84 us | met |
| startup_current_load (into 1 mA, held 300 ns, own row) | at most 2 us | 0.84 us | 1.38 us | 0.94 us | met |
| peak_ratio | at most 0.70 | 0.580 | 0.786 | 0.509 | not met |
| load_step_excursion, 9.0 V | at most 5% | 2.93% | 3.09% | 2.97% | met |
| load_step_settle, 9.0 V | at most 1.5 us | 0 | 0.12 us | 0 | met |
| load step at 5.0 V, 1.5 us after the release (own rows) | 5%, 1.5 us | 3.41%, 0.15 us | 3.49%, 0.10 us | 3.10%, 0.07 us | met |
| load step at 5.0 V, 3 us after the release (own rows) | 5%, 1.5 us | 3.83%, 0.10 us | 3.42%, 0.08 us | 3.99%, 0.08 us | met |
| load release at 9.0 V (own rows) | 5%, 1.5 us | 2.86%, 0 | 2.24%, 0 | 2.88%, 0 | met |
| load release at 5.0 V, until the step 1.5 us later (own rows) | 5%, 1.5 us | 4.23%, 1.36 us | 3.42%, 1.46 us | 4.996%, 1.47 us | met |
| supply_disabled | at most 1 uA | 0.13 uA | | | met |
| supply_noload | at most 150 uA | 106.8 uA | | | met |
| stress_oxide (VDDH 3.6 V) | at most 5.5 V | 5.23 V | 5.36 V | 5.08 V | met |
| stress_vds (VDDH 3.6 V) | at most 10.5 V | 5.45 V | 5.65 V | 5.23 V | met |
| loop_phase_margin | at least 45 deg | 55.4 deg | 53.8 deg | 50.9 deg | met |
| window boost and stop delay (own rows) | at most 10 ns | 8.74, 8.34 ns | 8.68, 8.18 ns | 9.00, 8.62 ns | met |
| window thresholds, 30 samples at tt (own rows) | -2 to -1%, 1.5 to 2.5% | boost -1.71 to -1.28%, stop 1.66 to 2.29% | | | met |
| window threshold sigma, 30 samples (own rows) | at most 0.167% | boost 0.124%, stop 0.154% | | | met |
| logic_errors, logic_x_after_reset (RTL and netlist, `make logic`) | 0, 0 | 0, 0 | | | met |
| flow_setup_slack (slow Liberty at 1.932 ns, the VCO's top under boost at slow_cold; fast at 1.31 ns; 5% derate) | at least 0 | slow +0.114 ns, fast +0.326 ns | | | met |
| flow_hold_slack | at least 0 | slow +0.692 ns, fast +0.227 ns | | | met |
| flow_violations (routing, antenna, KLayout DRC) | 0 | 0 | | | met |
| model_startup_agreement (model against transistors) | at most 10% | 3.2% (0.82, 0.80 us) | 6.9% (1.36, 1.27 us) | 29.7% (0.60, 0.85 us) | not met |

A start-up figure is the time after the EN edge from which VOUT stays within 2% of 9.0 V, and it is given only where VOUT has held the band for 300 ns before the record ends. The start-up deck runs to 2.3 us and on until that holds. The load-step deck starts up into a 1 mA current load from a discharged output, releases to 0.1 mA at 2.3 us and steps back to 1 mA at 3.8 us, so the release and the step start from the state that a start-up leaves; the 5.0 V step rows also step at 5.3 us, after 3 us at 0.1 mA, where the control node has fallen further. The 5.0 V release figures hold only for that release, watched until the step 1.5 us later. Watched for 3 us, until the later step, VOUT leaves 3% again 2.93 us (tt) and 2.82 us (slow_cold) after the release, and at fast_hot it is still outside 3% when the step comes, so a longer stay at 0.1 mA does not settle within 1.5 us at any corner (`light_load_packets` in `signoff/pending`). The load-step rows report no settling time where VOUT is still outside 3% when the window ends, since that time would only bound the settling from below.

The model row's transistor start-ups come from the model bench's own run of the start-up deck. At fast_hot the transistors' VOUT sits about 0.1 V above the model's after boost's release, and its ripple peaks stay above 9.18 V until 0.85 us, while the model's VOUT holds the band from 0.60 us. The missing charge, about one packet, is not yet accounted for.

With tight tolerances (reltol 1e-3, trtol 1, either integration) the slow_cold stress run of commit 5146c80 gave 5.27 to 5.28 V of oxide against 5.38 V at the configuration's tolerances, so the stress figures at slow_cold err high.

The drawn stage on its own, from `signoff run signoff/pump_stage.toml` of commit 5146c80 (SIGNOFF PASS); the stage has not changed since:

| row or check | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| stage_current, drawn stage and schematic next stage | at least 1.1 mA | 1.571 mA | 1.326 mA | 1.738 mA |
| stage_branch_match, extracted | at most 1% | 0.21% | 0.21% | 0.21% |
| DRC (KLayout and Magic), LVS | clean, match | passed | | |
| area | | 119,518 um2 (567.6 x 210.6 um) | | |

At 5.0 V and light load each packet is 3 to 4.5% of VOUT, because the stage drop is (4 VDDH - VOUT)/3, against a window of 3.4% between the boost and stop thresholds. That sets the 5.0 V no-load figures that miss, and the 5.0 V release's small margins. Every unmet row and every part not built yet is listed with its reason in `signoff/pending`, and `doc/crossings.rst` keeps the runs outside CI (crossings, power-down, no-load starts, range change).

## Sign-off

The project's sign-off is `signoff`, a tool installed on the machine (`signoff help`), not part of this repository. `signoff run signoff/stimpump.toml` runs every bench at every corner of its rows and holds each figure to the specification's limits, which are locked in `signoff/stimpump.limits.toml`. `signoff run signoff/pump_stage.toml` checks the drawn stage (DRC, LVS, extraction and its two rows against `signoff/pump_stage.limits.toml`), and `make test` runs both. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason; that is the state of this design today.

## Use

On a fresh machine with the kits and tools installed:

```
make sim     # whole circuit at tt, 9.0 V and 1 mA, and build/vout_tt.png
make plots   # the same run, copied to doc/vout_tt.png
make stage   # the pump chain alone at every corner, outside CI
make logic   # sequencer testbench and reset test in Icarus, errors and unknown outputs
make flow    # the sequencer through the stock OpenROAD flow into build/flow, slack at each Liberty corner
make layout  # build/gds/pump_stage.gds; make extracted adds its merged extraction
make stage-next  # the next stage of the drawn-stage bench, again after each edit of spice/pump_stage.spice
make test    # unit tests of the measurement scripts, then signoff run on each configuration
```

Five more targets make the records outside CI that `doc/crossings.rst` keeps, from `benches/crossings.toml`: `make crossings` (each block's shortest bench at the crossings of the specification's ranges), `make power-down` (VDDH removed with VOUT charged), `make noload-starts`, `make range-toggle` and `make vco-top` (the VCO's top under boost, whose slow_cold period the flow times).

`make model` runs the model bench at tt, and `make model-records` then runs the model alone against load in both ranges with that run's parameters: VOUT's mean and ripple and the share of time the VCO runs, from 8 to 24 us after EN, into `doc/model_records.csv`. The committed file is from the tt run of the model bench reported above. Each run starts from a discharged output, not from the regulation bench's initial condition, so its means are not that bench's figures.

`bash .ci/run` installs the system packages it needs and calls `make test`. pytest and matplotlib come from PyPI into `build/venv`.

## CPU time

CPU minutes of each bench in the `signoff run` of commit 3f7c9a0, from its run folders' times (every ngspice run is single-threaded), with eight runs at once on this 8-core machine. The whole run took 131 CPU-minutes (`time`, user and system) and 19.4 minutes. `signoff run signoff/pump_stage.toml` takes under a minute. The clean-clone `bash .ci/run` of commit de6ce00 took 137 CPU-minutes and 20.7 minutes, and that of 2b7ebd1 178 and 28.2, against the 150 CPU-minutes a 2-core machine allows (`ci_two_cores` in `signoff/pending`).

| bench | runs | simulated us per run | CPU minutes | longest run, minutes |
|---|---|---|---|---|
| regulation, 1 mA | 6 | 1.1 | 9.7 | 2.1 |
| regulation, no load | 6 | 7 at 9.0 V, 20 at 5.0 V | 3.5 | 0.8 |
| startup | 3 | 2.3 | 19.2 | 6.9 |
| load_step (start-up, release and step) | 6 | 4.6 | 41.8 | 10.2 |
| load_step, 5.0 V step 3 us after the release (from commit 501a0dc) | 3 | 6.1 | not taken | 17.6 wall |
| loop (block runs) | 3 | | 14.0 | 4.8 |
| stress | 3 | 3.6 | 9.7 | 3.5 |
| peak | 3 | 1.45 | 6.2 | 2.3 |
| window (block runs) | 33 | 2.5 | 1.3 | 0.1 |
| planted faults (regulation at tt, logic) | 2 | 1.1 | 1.3 | 1.3 |
| setpoint (block runs) | 60 | 2 | 0.8 | 0.02 |
| supply | 1 | 12 | 0.9 | 0.9 |
| model (block runs, Icarus and the transistor start-up) | 3 | 2.3 | 20.9 | 7.2 |
| flow (ORFS, two threads) | 1 | | 1.3 wall | 1.3 |
| logic (Icarus) | 1 | | 0.02 | 0.02 |

The three load-step runs with the later 5.0 V step have run only on a slower machine, in the `signoff run` of commit 501a0dc, where they took 16 to 17.6 minutes each with eight runs at once; there the start-up run at tt took 10.9 CPU-minutes on commit 501a0dc and 11.3 on commit 533b6e2, against at most 6.9 minutes for any start-up run in the table's run, so the kick costs no measurable time and the difference is the machine. A loaded whole-circuit run costs about 2 to 3 CPU-minutes per simulated microsecond on the machine of the table. Most of what brought the run from 273 CPU-minutes (its first full run) to this is in `doc/design_notes.rst` under whole-circuit benches: poly strings in long sections, the extracted stage's fingers merged, trtol 3 where ngspice had set 1 for the XSPICE devices, 10 ns steps while the VCO idles, and start-up runs that end once VOUT has settled.

