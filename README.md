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

Three cross-coupled stages are driven by four-phase non-overlapping clocks. Each branch's flying capacitor is split into a 10 pF main and a 12 pF segment, and the segment's bottom plate rises three slots after the main plate's, so each transfer lands as two packets and each VDDH edge charges about half the capacitance. Regulation is pulse-frequency. A five-transistor OTA compares the divided output with a regulation point at 75/77 of VREF and sets the control of a five-stage ring VCO, whose rate rises about a decade per 110 to 160 mV, so the loop's crossover follows the stage clock from 0.1 to 1 mA. The compensation resistor is switched with the latched range. A window comparator on the same tap pulls the VCO to its top rate when the output falls 1.5% below its setting, and steers the compensation node up meanwhile; it halts the VCO when the output rises 2% above. A wake delay of about 300 ns holds the VCO and gates both comparator outputs until the divider and the regulation point have settled. The sequencer staggers the three stages by one slot, so no two stages charge their capacitors at once and the peak VDDH current falls. ALIGN puts the stages on the same slots for comparison. The technique follows *Design of High-Voltage Generator with Low Supply Peak Current for Biomedical Applications* (W.-H. Cheng), Chapter 3.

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
| top level | `spice/stimpump.spice` |

The pump stage is drawn. Its layout has the 48 MIM units of one size in a common-centroid checkerboard of the two branches, the six drivers beside the array with bottom-plate wires of equal length, and the switches above, each region in its own well and guard ring. Every whole-circuit bench simulates the three stages from the stage's extracted netlist (capacitance only), and the other blocks from their schematics with junction areas and estimated wire loads. `signoff/pump_stage.toml` holds the drawn stage to DRC, LVS and its two rows.

![pump_stage layout](doc/pump_stage_layout.png)

## Results

All figures are from one `signoff run signoff/stimpump.toml` on the schematics of commit 9285c4e in the project tree, except supply_disabled, which is from `signoff sim signoff/stimpump.toml supply --corner tt` after its disabled window went back to 2 us (commit 747d618). Corners are tt (1.8 V, VDDH 3.3 V, 27 C), slow_cold (ss, 1.71 V, 3.0 V, -20 C, res and cap high) and fast_hot (ff, 1.89 V, 3.6 V, 85 C, res and cap low). The waveform below is the regulation run at tt, 9.0 V and 1 mA of that run (`make sim` repeats it). VOUT starts at its setting, the stages' main edges fall one slot apart, and the window from 0.8 to 1.1 us still carries the last 50 mV of the overshoot that follows the wake.

![VOUT and stage clocks at tt](doc/vout_tt.png)

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_tt (9.0 V, 1 mA) | within 3% | -0.25% | | | met |
| vout_accuracy, 9.0 V, 1 mA | within 3% | -0.25% | -1.27% | +1.94% | met |
| vout_accuracy, 5.0 V, 1 mA | within 3% | +1.86% | +0.47% | +2.97% | met |
| vout_accuracy, 9.0 V, no load | within 3% | +2.34% | +1.03% | +2.11% | met |
| vout_accuracy, 5.0 V, no load | within 3% | +0.66% | +3.89% | no figure (timestep too small) | not met |
| efficiency | at least 40% | 49.5% | 46.3% | 43.0% | met |
| ripple | at most 250 mV | 104 mV | 163 mV | 192 mV | met |
| setpoint_mismatch (30 samples each range, tt) | within 3% | -1.09% to +2.13% | | | met |
| startup | at most 2 us | 1.75 us | 1.26 us | 1.74 us | met |
| peak_ratio | at most 0.70 | 0.596 | 0.742 | 0.556 | not met |
| load_step_excursion, 9.0 V | at most 5% | 4.07% | 3.21% | 2.98% | met |
| load_step_settle, 9.0 V | at most 1.5 us | 0.02 us | 0.14 us | 0 | met |
| load step at 5.0 V (own rows) | 5%, 1.5 us | 9.34%, unsettled | 6.90%, 0.58 us | 9.18%, unsettled | not met |
| load release at 9.0 V (own rows) | 5%, 1.5 us | 2.43%, 0 | 2.23%, 0 | 3.46%, 0.13 us | met |
| load release at 5.0 V (own rows) | 5%, 1.5 us | 6.41%, 0.32 us | 4.78%, 0.22 us | 8.02%, unsettled | not met |
| supply_disabled | at most 1 uA | 0.60 uA | | | met |
| supply_noload | at most 150 uA | 70.7 uA | | | met |
| stress_oxide (VDDH 3.6 V) | at most 5.5 V | 5.36 V | 5.53 V | 5.21 V | not met |
| stress_vds (VDDH 3.6 V) | at most 10.5 V | 5.45 V | 5.65 V | 5.23 V | met |
| loop_phase_margin | at least 45 deg | 59.4 deg | 56.0 deg | 52.8 deg | met |
| window boost and stop delay (own rows) | at most 10 ns | 9.56, 9.39 ns | 9.58, 9.32 ns | 9.74, 9.64 ns | met |
| window thresholds, 30 samples at tt (own rows) | -2 to -1%, 1.5 to 2.5% | boost -1.83 to -1.22%, stop 1.66 to 2.56% | | | stop not met |
| window threshold sigma, 30 samples (own rows) | at most 0.167% | boost 0.155%, stop 0.199% | | | stop not met |
| model, logic, flow rows | | not built yet | | | open |

The load-step rows report no settling time where VOUT is still outside 3% when the window ends, since that time would only bound the settling from below. The stress run also prints the largest source or drain to body forward bias (1.54 to 1.72 V, an input NMOS drain to its p-well, which returns the charge to the stage input), the open divider's worst oxide at VOUT = 9.4 V (4.70 V at every corner, with the lower disconnect device's n-well diode), and VOUT's peak after each wake with a charged output (5.56 to 5.73 V in the 5.0 V range, 9.25 to 9.32 V in the 9.0 V range) and after a 1 mA release (9.20 to 9.30 V).

The light-load wake is the main open fault. A wake dips the output by about 0.8% (the divider's compensation capacitors share VOUT's charge as the disconnect closes, and the load runs during the 300 ns delay), the VCO starts at the slow light-load rate, boost trips, and a burst at the top rate overshoots by several percent that only the light load can remove. It sets the 5.0 V step, release and no-load figures.

Every unmet row and every part not built yet is listed with its reason in `signoff/pending`.

## Sign-off

The project's sign-off is `signoff`, a tool installed on the machine (`signoff help`), not part of this repository. `signoff run signoff/stimpump.toml` runs every bench at every corner of its rows and holds each figure to the specification's limits, which are locked in `signoff/stimpump.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason; that is the state of this design today.

## Use

On a fresh machine with the kits and tools installed:

```
make sim     # whole circuit at tt, 9.0 V and 1 mA, and build/vout_tt.png
make plots   # the same run, copied to doc/vout_tt.png
make stage   # the pump chain alone at every corner, outside CI
make layout  # build/gds/pump_stage.gds; make extracted adds its merged extraction
make stage-next  # the next stage of the drawn-stage bench, again after each edit of spice/pump_stage.spice
make test    # unit tests of the measurement scripts, then signoff run on each configuration
```

Four more targets make the records outside CI that `doc/crossings.rst` keeps, from `benches/crossings.toml`: `make crossings` (each block's shortest bench at the crossings of the specification's ranges), `make power-down` (VDDH removed with VOUT charged), `make noload-starts` and `make range-toggle`.

`bash .ci/run` installs the system packages it needs and calls `make test`. pytest and matplotlib come from PyPI into `build/venv`.

## CPU time

CPU minutes of the same `signoff run`, on 8 cores with eight runs at once, from the run folders' times (each ngspice run is single-threaded). The whole run took 43 minutes and 273 CPU-minutes, over the 150 CPU-minutes that a 2-core CI run allows, so that stays open.

| bench | runs | simulated us per run | CPU minutes | longest run, minutes |
|---|---|---|---|---|
| regulation | 12 | 1.1 loaded, 7 at no load | 65 | 9 |
| startup | 3 | 1.9 | 63 | 22 |
| stress | 3 | 3.6 | 60 | 21 |
| load_step | 6 | 2.0 | 33 | 8 |
| peak | 3 | 1.45 | 22 | 9 |
| loop (block runs) | 3 | | 16 | 6 |
| window (block runs) | 33 | 2.5 | 8 | 0.4 |
| supply | 1 | 12 | 6 | 6.5 |
| setpoint (block runs) | 60 | 2 | 5 | 0.1 |
| planted fault (regulation at tt) | 1 | 1.1 | 4 | 4 |
