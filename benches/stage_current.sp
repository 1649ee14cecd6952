pump_stage current, the drawn stage and its next stage into a held output

.param rise=4.0 stage_clock=30e6 periods=8 settle=4
.param slot={1/(12*stage_clock)} edge=50p
.param step={rise/2} drop={vddh - step}

* next stage, as schematic
* signoff drops any copy of pump_stage in a deck and supplies the drawn one, so the next
* stage is the schematic renamed by make stage-next. Its drivers are included inside this
* wrapper, which keeps them local and clear of the copies that come with the drawn cell.
.subckt next_stage in out cka ckb cka2 ckb2 ga gb vdd vddh vss
.include ../spice/clock_driver.spice
.include pump_stage_next.spice
xstage in out cka ckb cka2 ckb2 ga gb vdd vddh vss pump_stage_next
.ends next_stage

* VDDH through its package
vsupply vddh_src 0 {vddh}
lsupply vddh_src vddh_pkg 2n
rsupply vddh_pkg vddh 0.5
vcore vdd 0 {vdd}

* held output
vout vout 0 {vddh + rise}

* stage clocks
* Each source is the slot table inverted, as the sequencer's kit inverters give it, and
* pulses over the run of slots that does not wrap round. The next stage runs one slot
* later and holds its slot-0 level until then.
vcka0 cka0_src 0 pulse(0 {vdd} {7*slot} {edge} {edge} {5*slot - edge} {12*slot})
vckb0 ckb0_src 0 pulse(0 {vdd} {1*slot} {edge} {edge} {5*slot - edge} {12*slot})
vcka20 cka20_src 0 pulse({vdd} 0 {3*slot} {edge} {edge} {4*slot - edge} {12*slot})
vckb20 ckb20_src 0 pulse(0 {vdd} {1*slot} {edge} {edge} {8*slot - edge} {12*slot})
vga0 ga0_src 0 pulse({vdd} 0 {8*slot} {edge} {edge} {3*slot - edge} {12*slot})
vgb0 gb0_src 0 pulse({vdd} 0 {2*slot} {edge} {edge} {3*slot - edge} {12*slot})
vcka1 cka1_src 0 pulse(0 {vdd} {8*slot} {edge} {edge} {5*slot - edge} {12*slot})
vckb1 ckb1_src 0 pulse(0 {vdd} {2*slot} {edge} {edge} {5*slot - edge} {12*slot})
vcka21 cka21_src 0 pulse({vdd} 0 {4*slot} {edge} {edge} {4*slot - edge} {12*slot})
vckb21 ckb21_src 0 pulse(0 {vdd} {2*slot} {edge} {edge} {8*slot - edge} {12*slot})
vga1 ga1_src 0 pulse({vdd} 0 {9*slot} {edge} {edge} {3*slot - edge} {12*slot})
vgb1 gb1_src 0 pulse({vdd} 0 {3*slot} {edge} {edge} {3*slot - edge} {12*slot})

* inverter drive
rcka0 cka0_src cka0 100
rckb0 ckb0_src ckb0 100
rcka20 cka20_src cka20 100
rckb20 ckb20_src ckb20 100
rga0 ga0_src ga0 100
rgb0 gb0_src gb0 100
rcka1 cka1_src cka1 100
rckb1 ckb1_src ckb1 100
rcka21 cka21_src cka21 100
rckb21 ckb21_src ckb21 100
rga1 ga1_src ga1 100
rgb1 gb1_src gb1 100

* stages
xdrawn vddh pump1 cka0 ckb0 cka20 ckb20 ga0 gb0 vdd vddh 0 pump_stage
xnext pump1 vout cka1 ckb1 cka21 ckb21 ga1 gb1 vdd vddh 0 next_stage
cwire1 pump1 0 100f

* slot-0 charge of each stage
* Main node A has just risen a VDDH above the stage input, B has given its packet, both
* gates sit at the input, and segment A's floating plate has followed its main node up.
* The drawn stage's nets keep their schematic names in the extraction, and ngspice stops
* on an .ic at a net that is missing.
.ic v(pump1)={vddh + step}
+ v(xdrawn.pa)={2*vddh} v(xdrawn.pb)={2*vddh - drop} v(xdrawn.na)={vddh} v(xdrawn.nb)={vddh}
+ v(xdrawn.plate_a2)={vddh}
+ v(xnext.xstage.pa)={2*vddh + step} v(xnext.xstage.pb)={2*vddh + step - drop}
+ v(xnext.xstage.na)={vddh + step} v(xnext.xstage.nb)={vddh + step}
+ v(xnext.xstage.plate_a2)={vddh}

.save i(vout) v(pump1)
.tran {slot/10} {periods*12*slot}

* mean over whole periods once settled
.meas tran iout avg i(vout) from={settle*12*slot} to={periods*12*slot}
.meas tran iout_ma param='iout*1000'
.meas tran middle avg v(pump1) from={settle*12*slot} to={periods*12*slot}
.meas tran drawn_rise_v param='middle - vddh'

.end
