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

Three cross-coupled stages are driven by four-phase non-overlapping clocks. Each branch's flying capacitor is split into a 10 pF main and a 12 pF segment, and the segment's bottom plate rises three slots after the main plate's, so each transfer lands as two packets and each VDDH edge charges about half the capacitance. Regulation is pulse-frequency. A five-transistor OTA compares the divided output with a regulation point at 75/77 of VREF and sets the control of a five-stage ring VCO, whose rate rises about a decade per 110 to 160 mV, so the loop's crossover follows the stage clock from 0.1 to 1 mA. The compensation resistor is switched with the latched range. A window comparator on the same tap steers the compensation node up when the output falls 1.5% below its setting, and in the 9.0 V range also pulls the VCO to its top rate; it halts the VCO when the output rises 2% above. A wake delay of about 300 ns holds the VCO and gates both comparator outputs until the divider and the regulation point have settled. The sequencer staggers the three stages by one slot, so no two stages charge their capacitors at once and the peak VDDH current falls. ALIGN puts the stages on the same slots for comparison. The technique follows *Design of High-Voltage Generator with Low Supply Peak Current for Biomedical Applications* (W.-H. Cheng), Chapter 3.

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
| sequencer testbench and reset test in Icarus, on the RTL and the netlist | `benches/sequencer_tb.sv`, `benches/sequencer_reset_tb.sv`, run by `scripts/logic.py` (`make logic`) |
| top level | `spice/stimpump.spice` |

The pump stage is drawn. Its layout has the 48 MIM units of one size in a common-centroid checkerboard of the two branches, the six drivers beside the array with bottom-plate wires of equal length, and the switches above, each region in its own well and guard ring. Every whole-circuit bench simulates the three stages from the stage's extracted netlist (capacitance only), and the other blocks from their schematics with junction areas and estimated wire loads. `signoff/pump_stage.toml` holds the drawn stage to DRC, LVS and its two rows.

![pump_stage layout](doc/pump_stage_layout.png)

The datasheet, with the electrical characteristics over the corners and the main curves, is `doc/datasheet.rst`.

## Results

The figures of `signoff/stimpump.toml` are from one `signoff run` of commit 5146c80, in which every whole-circuit run simulates the drawn stage's extraction. Corners are tt (1.8 V, VDDH 3.3 V, 27 C), slow_cold (ss, 1.71 V, 3.0 V, -20 C, res and cap high) and fast_hot (ff, 1.89 V, 3.6 V, 85 C, res and cap low). The waveform below is the regulation run at tt, 9.0 V and 1 mA on the schematic stage of commit 9285c4e (`make sim` repeats the run on the present design).

![VOUT and stage clocks at tt](doc/vout_tt.png)

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_tt (9.0 V, 1 mA) | within 3% | -0.45% | | | met |
| vout_accuracy, 9.0 V, 1 mA | within 3% | -0.45% | -1.86% | +1.87% | met |
| vout_accuracy, 5.0 V, 1 mA | within 3% | +1.44% | +0.64% | +2.81% | met |
| vout_accuracy, 9.0 V, no load | within 3% | +2.37% | +1.44% | +2.57% | met |
| vout_accuracy, 5.0 V, no load | within 3% | +2.58% | +3.77% | +3.51% | not met |
| efficiency | at least 40% | 44.7% | 41.3% | 40.4% | met |
| ripple | at most 250 mV | 100 mV | 192 mV | 183 mV | met |
| setpoint_mismatch (30 samples each range, tt) | within 3% | -1.60% to +1.65% | | | met |
| startup | at most 2 us | 0.79 us | 1.26 us | 1.88 us | met |
| peak_ratio | at most 0.70 | 0.583 | 0.741 | 0.555 | not met |
| load_step_excursion, 9.0 V | at most 5% | 2.96% | 3.62% | 3.80% | met |
| load_step_settle, 9.0 V | at most 1.5 us | 0 | 0.57 us | 0.16 us | met |
| load step at 5.0 V (own rows) | 5%, 1.5 us | 8.38%, 0.38 us | 5.02%, 0.03 us | 4.94%, 0.29 us | excursion not met |
| load release at 9.0 V (own rows) | 5%, 1.5 us | 0.96%, 0 | 1.96%, 0 | 2.88%, 0 | met |
| load release at 5.0 V (own rows) | 5%, 1.5 us | 4.26%, unsettled | 3.51%, 0.57 us | 4.84%, unsettled | settle not met |
| supply_disabled | at most 1 uA | 0.60 uA | | | met |
| supply_noload | at most 150 uA | 91.9 uA | | | met |
| stress_oxide (VDDH 3.6 V) | at most 5.5 V | 5.21 V | 5.38 V | 5.15 V | met |
| stress_vds (VDDH 3.6 V) | at most 10.5 V | 5.45 V | 5.65 V | 5.23 V | met |
| loop_phase_margin | at least 45 deg | 59.2 deg | 54.1 deg | 50.8 deg | met |
| window boost and stop delay (own rows) | at most 10 ns | 8.74, 8.34 ns | 8.68, 8.18 ns | 9.00, 8.62 ns | met |
| window thresholds, 30 samples at tt (own rows) | -2 to -1%, 1.5 to 2.5% | boost -1.71 to -1.28%, stop 1.66 to 2.29% | | | met |
| window threshold sigma, 30 samples (own rows) | at most 0.167% | boost 0.124%, stop 0.154% | | | met |
| logic_errors, logic_x_after_reset (RTL and netlist, `make logic`) | 0, 0 | 0, 0 | | | met |
| model and flow rows | | not built yet | | | open |

Two figures depend on the step control more than the rest. With tight tolerances (reltol 1e-3, trtol 1, either integration) the slow_cold stress run gives 5.27 to 5.28 V of oxide, so the 5.38 V above errs high. Efficiency at fast_hot read 41.4% in a run whose only difference was the form of the `.tran` line, because its 0.3 us window holds few packets.

The drawn stage on its own, from `signoff run signoff/pump_stage.toml` of the same commit (SIGNOFF PASS):

| row or check | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| stage_current, drawn stage and schematic next stage | at least 1.1 mA | 1.571 mA | 1.326 mA | 1.738 mA |
| stage_branch_match, extracted | at most 1% | 0.21% | 0.21% | 0.21% |
| DRC (KLayout and Magic), LVS | clean, match | passed | | |
| area | | 119,518 um2 (567.6 x 210.6 um) | | |

The load-step rows report no settling time where VOUT is still outside 3% when the window ends, since that time would only bound the settling from below.

At 5.0 V and light load each packet is 3 to 4.5% of VOUT, because the stage drop is (4 VDDH - VOUT)/3, against a window of 3.4% between the boost and stop thresholds. That sets the 5.0 V no-load, step and release figures that miss. Every unmet row and every part not built yet is listed with its reason in `signoff/pending`, and `doc/crossings.rst` keeps the runs outside CI (crossings, power-down, no-load starts, range change).

## Sign-off

The project's sign-off is `signoff`, a tool installed on the machine (`signoff help`), not part of this repository. `signoff run signoff/stimpump.toml` runs every bench at every corner of its rows and holds each figure to the specification's limits, which are locked in `signoff/stimpump.limits.toml`. `signoff run signoff/pump_stage.toml` checks the drawn stage (DRC, LVS, extraction and its two rows against `signoff/pump_stage.limits.toml`), and `make test` runs both. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason; that is the state of this design today.

## Use

On a fresh machine with the kits and tools installed:

```
make sim     # whole circuit at tt, 9.0 V and 1 mA, and build/vout_tt.png
make plots   # the same run, copied to doc/vout_tt.png
make stage   # the pump chain alone at every corner, outside CI
make logic   # sequencer testbench and reset test in Icarus, errors and unknown outputs
make layout  # build/gds/pump_stage.gds; make extracted adds its merged extraction
make stage-next  # the next stage of the drawn-stage bench, again after each edit of spice/pump_stage.spice
make test    # unit tests of the measurement scripts, then signoff run on each configuration
```

Four more targets make the records outside CI that `doc/crossings.rst` keeps, from `benches/crossings.toml`: `make crossings` (each block's shortest bench at the crossings of the specification's ranges), `make power-down` (VDDH removed with VOUT charged), `make noload-starts` and `make range-toggle`.

`bash .ci/run` installs the system packages it needs and calls `make test`. pytest and matplotlib come from PyPI into `build/venv`.

## CPU time

CPU minutes of each bench in the `signoff run` of commit 5146c80, from its run folders' times (every ngspice run is single-threaded), with eight runs at once on this 8-core machine. The whole run took 141 CPU-minutes (`time`, user and system) and 23 minutes. `signoff run signoff/pump_stage.toml` takes under a minute.

| bench | runs | simulated us per run | CPU minutes | longest run, minutes |
|---|---|---|---|---|
| regulation, 1 mA | 6 | 1.1 | 22.4 | 4.6 |
| regulation, no load | 6 | 7 at 9.0 V, 20 at 5.0 V | 7.2 | 1.6 |
| startup | 3 | 1.2 to 1.9 | 27.6 | 10.8 |
| load_step | 6 | 2.0 | 21.5 | 4.7 |
| loop (block runs) | 3 | | 21.4 | 7.8 |
| stress | 3 | 3.6 | 20.9 | 7.3 |
| peak | 3 | 1.45 | 12.4 | 4.7 |
| window (block runs) | 33 | 2.5 | 2.5 | 0.1 |
| planted fault (regulation at tt) | 1 | 1.1 | 2.3 | 2.3 |
| setpoint (block runs) | 60 | 2 | 1.6 | 0.03 |
| supply | 1 | 12 | 1.3 | 1.3 |

A loaded whole-circuit run costs about 4 CPU-minutes per simulated microsecond. Most of what brought the run from 273 CPU-minutes (its first full run) to 141 is in `doc/design_notes.rst` under whole-circuit benches: poly strings in long sections, the extracted stage's fingers merged, trtol 3 where ngspice had set 1 for the XSPICE devices, 10 ns steps while the VCO idles, and start-up runs that end once VOUT has settled.

## Sign-off

The project's sign-off is `signoff`, a tool installed on the machine (`signoff help`), not part of this repository. `signoff run signoff/stimpump.toml` runs every bench at every corner of its rows and holds each figure to the specification's limits, which are locked in `signoff/stimpump.limits.toml`. `signoff run signoff/pump_stage.toml` checks the drawn stage (DRC, LVS, extraction and its two rows against `signoff/pump_stage.limits.toml`), and `make test` runs both. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason; that is the state of this design today.

## Use

On a fresh machine with the kits and tools installed:

```
make sim     # whole circuit at tt, 9.0 V and 1 mA, and build/vout_tt.png
make plots   # the same run, copied to doc/vout_tt.png
make stage   # the pump chain alone at every corner, outside CI
make logic   # sequencer testbench and reset test in Icarus, errors and unknown outputs
make layout  # build/gds/pump_stage.gds; make extracted adds its merged extraction
make stage-next  # the next stage of the drawn-stage bench, again after each edit of spice/pump_stage.spice
make test    # unit tests of the measurement scripts, then signoff run on each configuration
```

Four more targets make the records outside CI that `doc/crossings.rst` keeps, from `benches/crossings.toml`: `make crossings` (each block's shortest bench at the crossings of the specification's ranges), `make power-down` (VDDH removed with VOUT charged), `make noload-starts` and `make range-toggle`.

`bash .ci/run` installs the system packages it needs and calls `make test`. pytest and matplotlib come from PyPI into `build/venv`.

## CPU time

Minutes of each bench from the run folders' times (each ngspice run is single-threaded), with six to eight runs at once on this 8-core machine: regulation and load_step from their Gear runs, the rest from the `signoff run` of commit 3ded8ac. The whole stimpump run comes to about 190 CPU-minutes, and a clean clone's `.ci/run` of commit 14f56f3 took 205 CPU-minutes and 32 minutes, over the 150 CPU-minutes that a 2-core CI run allows, so that stays open. `signoff run signoff/pump_stage.toml` takes under a minute.

| bench | runs | simulated us per run | CPU minutes | longest run, minutes |
|---|---|---|---|---|
| regulation | 12 | 1.1 loaded, 7 at no load (13 at 5.0 V) | 54 | 7 |
| stress | 3 | 3.6 | 38 | 13 |
| startup | 3 | 1.9 | 32 | 11 |
| load_step | 6 | 2.0 | 29 | 6 |
| loop (block runs) | 3 | | 18 | 6 |
| peak | 3 | 1.45 | 11 | 4 |
| supply | 1 | 12 | 4 | 4 |
| window (block runs) | 33 | 2.5 | 3 | 0.1 |
| setpoint (block runs) | 60 | 2 | 1 | 0.05 |
| planted fault (regulation at tt) | 1 | 1.1 | 4 | 4 |

Two changes cut the cost since the first full run of this design (273 CPU-minutes): the poly strings of the divider and the window comparator are a few long sections in place of 116 units, and the extracted stage's fingers are merged, which keeps the drawn stage at 1.3 times the schematic's cost in place of 3.6.
