stimpump start-up from a discharged output at 1 mA
.param tstop=3.3u ten=10n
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

* The run goes to 2.3 us, and on in steps of 100 ns until VOUT has stayed within 2% of 9.0 V
* for the last 300 ns, or to tstop. The post gives no figure for a record that ends unsettled.
.control
stop when time > 2.3u
run
let tnow = time[length(time)-1]
let tfrom = tnow - 300n
meas tran vlow min v(vout) from=$&tfrom to=$&tnow
meas tran vhigh max v(vout) from=$&tfrom to=$&tnow
while tnow < 3.25e-6 and (vlow < 8.82 or vhigh > 9.18)
  let tnext = tnow + 100n
  delete all
  stop when time > $&tnext
  resume
  let tnow = time[length(time)-1]
  let tfrom = tnow - 300n
  meas tran vlow min v(vout) from=$&tfrom to=$&tnow
  meas tran vhigh max v(vout) from=$&tfrom to=$&tnow
end
wrdata startup_vout.txt v(vout) v(setting)
* batch mode would run the analysis again after this block
quit
.endc
.end
