stimpump start-up from a discharged output at 1 mA
.param tstop=1.9u ten=10n
.include ../spice/stimpump.spice
.include ../spice/pump_stage.spice
.include ../spice/sequencer_cosim.spice
.include harness.spice

ven en_src 0 pwl(0 0 {ten} 0 {ten+0.2n} {vdd})
vrangeset range_src 0 {vdd}
valignset align_src 0 0
* 1 mA at 9.0 V
rload vout 0 9k
.ic v(vout)=0

bsetting setting 0 v=9

.save v(vout) v(setting)
.tran 1n {tstop}

.control
run
wrdata startup_vout.txt v(vout) v(setting)
* batch mode would run the analysis again after this block
quit
.endc
.end
