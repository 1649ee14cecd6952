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
| clock drivers, main and gate size | `spice/clock_driver.spice` |
| error amplifier with boost steering | `spice/error_amp.spice` |
| window comparator and regulation point | `spice/window_comp.spice` |
| VCO with wake delay | `spice/vco.spice` |
| divider, range switch, disconnect | `spice/divider.spice` |
| sequencer | `rtl/sequencer.sv`, synthesised by `scripts/synth_sequencer.tcl` |
| sequencer in ngspice (d_cosim with Icarus) | `spice/sequencer_cosim.spice` |
| top level | `spice/stimpump.spice` |

Every figure below comes from the schematic with junction areas and estimated wire loads; no block is drawn yet.

## Results

All figures are from `signoff run signoff/stimpump.toml` on the schematics (the commit before this README's, in a clean clone), except the stress figures, which are from `signoff sim signoff/stimpump.toml stress` on the same circuit. Corners are tt (1.8 V, VDDH 3.3 V, 27 C), slow_cold (ss, 1.71 V, 3.0 V, -20 C, res and cap high) and fast_hot (ff, 1.89 V, 3.6 V, 85 C, res and cap low). The waveform below is the regulation bench at tt, 9.0 V and 1 mA (`make sim`); the three stages' main edges fall one slot apart.

![VOUT and stage clocks at tt](doc/vout_tt.png)

| row | limit | figure (bench, where) | status |
|---|---|---|---|
| function_tt | within 3% | +0.96% (regulation, tt, 9.0 V, 1 mA) | met |
| vout_accuracy, 9.0 V | within 3% | -0.07% to +0.96% at 1 mA, +0.96% to +2.11% at no load (regulation, all corners) | met |
| vout_accuracy, 5.0 V | within 3% | -0.16% to +0.82% at no load; -32% tt, -71% slow_cold, -14% fast_hot at 1 mA (regulation) | not met |
| efficiency | at least 40% | 50.3% fast_hot to 55.3% slow_cold (regulation) | met |
| ripple | at most 250 mV | 91 mV slow_cold to 247 mV fast_hot (regulation) | met |
| setpoint_mismatch | within 3% | -0.88% to +0.62%, 30 samples in each range (setpoint, tt) | met |
| startup | at most 2 us | 2.38 us tt; not inside 2% by the end of the 2.4 us run at slow_cold and fast_hot (startup) | not met |
| peak_ratio | at most 0.70 | 0.57 tt, 0.75 slow_cold, 0.48 fast_hot (peak) | not met at slow_cold |
| load_step_excursion | at most 5% | 7.0% tt, 5.8% slow_cold, 8.8% fast_hot (load_step) | not met |
| load_step_settle | at most 1.5 us | 0.07 to 0.11 us (load_step) | met |
| load step at 5.0 V (own rows) | 5%, 1.5 us | 15% to 75%, still outside 3% at the end of the run (load_step, vset = 5) | not met |
| supply_disabled | at most 1 uA | 0.18 uA (supply, tt) | met |
| supply_noload | at most 150 uA | 40.7 uA (supply, tt) | met |
| stress_oxide | at most 5.5 V | 5.52 V tt, 5.63 V slow_cold, 5.21 V fast_hot, an input NMOS gate to drain in the start-up (stress) | not met |
| stress_vds | at most 10.5 V | 5.41 to 5.65 V (stress) | met |
| loop_phase_margin | at least 45 deg | 74 deg tt, 87 deg slow_cold at 9.0 V, 1 mA; -64 deg tt, 12 deg slow_cold at 0.1 mA (loop, `signoff sim`); no figure at 5.0 V, where 1 mA would need a 765 MHz VCO at tt, nor at fast_hot | not met |
| model, logic, flow rows | | not built yet | open |

The stress run also prints the largest source or drain to body forward bias (1.56 V, an input NMOS drain to its p-well, which returns the charge to the stage input as intended), the open divider's worst oxide at its operating point with VOUT at 9.4 V (4.70 V), and VOUT's peak after each wake with a charged output (5.02 V in the 5.0 V range, 9.23 V in the 9.0 V range) and after a 1 mA load release (9.19 V).

Every unmet row and every part not built yet is listed with its reason in `signoff/pending`.

## Sign-off

The project's sign-off is `signoff`, a tool installed on the machine (`signoff help`), not part of this repository. `signoff run signoff/stimpump.toml` runs every bench at every corner of its rows and holds each figure to the specification's limits, which are locked in `signoff/stimpump.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason; that is the state of this design today.

## Use

On a fresh machine with the kits and tools installed:

```
make sim     # whole circuit at tt, 9.0 V and 1 mA, and build/vout_tt.png
make plots   # the same run, copied to doc/vout_tt.png
make stage   # the pump chain alone at every corner, outside CI
make test    # unit tests of the measurement scripts, then signoff run on each configuration
```

`bash .ci/run` installs the system packages it needs and calls `make test`. pytest and matplotlib come from PyPI into `build/venv`.

## CPU time

CPU minutes of one `signoff run` on 8 cores with eight runs at once, taken from the run folders' times. A 2-core machine runs the same work in an estimated 2 to 2.5 hours, more than CI allows there, so that is an open item too.

| bench | runs | CPU minutes | longest run |
|---|---|---|---|
| regulation | 12 | 82 | 16 |
| load_step | 6 | 51 | 10 |
| peak | 3 | 39 | 14 |
| loop | 3 | about 50 | 20, its time limit, at tt and slow_cold |
| startup | 3 | 32 | 13 |
| stress | 3 | 26 | 10 |
| setpoint | 60 | 14 | 0.3 |
| supply | 1 | 4 | 4 |
| planted fault (regulation at tt) | 1 | 4 | 4 |
