stimpump start-up into 1 mA, load release to 0.1 mA and step back to 1 mA, each in 10 ns
.param vset=9
.param rangebit={vset > 7 ? 1 : 0}
.param ten=10n trelease=2.3u tstep=3.8u
.param tstop={tstep+0.8u}
.include ../spice/stimpump.spice
.include ../spice/pump_stage.spice
.include ../spice/sequencer_cosim.spice
.include harness.spice

* The release and the step start from the state that a start-up into 1 mA leaves, as in use.
ven en_src 0 pwl(0 0 {ten} 0 {ten+0.2n} {vdd})
vrangeset range_src 0 {rangebit*vdd}
valignset align_src 0 0
* the load through a sense source, whose current the settling script reads for the load's edges
vload vout load 0
iload load 0 pwl(0 1m {trelease} 1m {trelease+10n} 0.1m {tstep} 0.1m {tstep+10n} 1m)
.ic v(vout)=0
* the setting, for the settling script
bsetting setting 0 v={vset}

.save v(vout) v(setting) i(vload)
.tran 1n {tstop}

.control
run
wrdata load_step_vout.txt v(vout) v(setting) i(vload)
* batch mode would run the analysis again after this block
quit
.endc
.end
