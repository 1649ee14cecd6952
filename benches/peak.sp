stimpump peak VDDH current, staggered and then aligned stage clocks
.param vset=9 iload=1m
.param tswitch=0.7u twake={tswitch+50n} tstop=1.45u
.include ../spice/stimpump.spice
.include ../spice/pump_stage.spice
.include ../spice/sequencer_cosim.spice
.include harness.spice
.include operating_point.spice

* Park for 50 ns to change ALIGN, which is sampled only while parked. The load is off from
* the park until the wake delay has passed, so both windows start from a charged output.
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd} {tswitch} {vdd} {tswitch+0.2n} 0 {twake} 0 {twake+0.2n} {vdd})
vrangeset range_src 0 {vdd}
valignset align_src 0 pwl(0 0 {tswitch+20n} 0 {tswitch+20.2n} {vdd})
iload vout 0 pwl(0 0 320n 0 330n {iload} {tswitch} {iload} {tswitch+10n} 0 {twake+320n} 0 {twake+330n} {iload})

.save v(vout) i(vsupply)
.tran 1n {tstop}
.meas tran vstagger avg v(vout) from={tswitch-0.2u} to={tswitch}
.meas tran valign avg v(vout) from={tstop-0.2u} to={tstop}

.control
run
wrdata peak_current.txt i(vsupply)
wrdata peak_vout.txt v(vout)
* batch mode would run the analysis again after this block
quit
.endc
.end
