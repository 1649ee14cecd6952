stimpump load step from 0.1 to 1 mA in 10 ns
.param vset=9
.param rangebit={vset > 7 ? 1 : 0}
.param tstep=0.9u tstop=2.5u
.include ../spice/stimpump.spice
.include ../spice/pump_stage.spice
.include ../spice/sequencer_cosim.spice
.include harness.spice

ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
vrangeset range_src 0 {rangebit*vdd}
valignset align_src 0 0
iload vout 0 pwl(0 0.1m {tstep} 0.1m {tstep+10n} 1m)
.ic v(vout)={vset} v(xdut.xamp.zero)=1.0
* the setting, for the settling script
bsetting setting 0 v={vset}

.save v(vout) v(setting)
.tran 1n {tstop}
.meas tran vbefore avg v(vout) from={tstep-0.4u} to={tstep}

.control
run
wrdata load_step_vout.txt v(vout) v(setting)
* batch mode would run the analysis again after this block
quit
.endc
.end
