stimpump peak VDDH current, staggered and then aligned stage clocks
.param tswitch=1.2u tstop=2.8u
.include ../spice/stimpump.spice
.include ../spice/pump_stage.spice
.include ../spice/sequencer_cosim.spice
.include harness.spice

* park for 50 ns to change ALIGN, which is sampled only while parked
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd} {tswitch} {vdd} {tswitch+0.2n} 0 {tswitch+50n} 0 {tswitch+50.2n} {vdd})
vrangeset range_src 0 {vdd}
valignset align_src 0 pwl(0 0 {tswitch+20n} 0 {tswitch+20.2n} {vdd})
iload vout 0 1m
.ic v(vout)=9 v(xdut.xamp.zero)=1.0

.save v(vout) i(vsupply)
.tran 1n {tstop}
.meas tran vstagger avg v(vout) from={tswitch-0.6u} to={tswitch}
.meas tran valign avg v(vout) from={tstop-0.6u} to={tstop}

.control
run
wrdata peak_current.txt i(vsupply)
* batch mode would run the analysis again after this block
quit
.endc
.end
