stimpump load step from 0.1 to 1 mA in 10 ns and its release
.param vset=9 iload=0.1m
.param rangebit={vset > 7 ? 1 : 0}
.param tstep=0.8u trelease=1.4u tstop=2.0u
.include ../spice/stimpump.spice
.include ../spice/pump_stage.spice
.include ../spice/sequencer_cosim.spice
.include harness.spice
.include operating_point.spice

ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
vrangeset range_src 0 {rangebit*vdd}
valignset align_src 0 0
iload vout 0 pwl(0 0 320n 0 330n 0.1m {tstep} 0.1m {tstep+10n} 1m {trelease} 1m {trelease+10n} 0.1m)
* the setting, for the settling script
bsetting setting 0 v={vset}

.save v(vout) v(setting)
.tran 1n {tstop}
.meas tran vbefore avg v(vout) from={tstep-0.2u} to={tstep}

.control
run
wrdata load_step_vout.txt v(vout) v(setting)
* batch mode would run the analysis again after this block
quit
.endc
.end
