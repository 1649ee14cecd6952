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

* The run ends once VOUT has stayed within 2% of 9.0 V for 300 ns, about ten stage periods,
* or at tstop. Steps of 100 ns after the first entry; the post reads the whole record.
.control
stop when v(vout) > 8.82
run
let tnow = time[length(time)-1]
let inside = 0
while tnow < 1.85e-6 and inside < 1
  let tnext = tnow + 100n
  delete all
  stop when time > $&tnext
  resume
  let tnow = time[length(time)-1]
  let tfrom = tnow - 300n
  meas tran vlow min v(vout) from=$&tfrom to=$&tnow
  meas tran vhigh max v(vout) from=$&tfrom to=$&tnow
  if vlow > 8.82 and vhigh < 9.18
    let inside = 1
  end
end
* a run that stopped late and has not settled goes on to tstop
if inside < 1 and tnow < 1.89e-6
  delete all
  resume
end
wrdata startup_vout.txt v(vout) v(setting)
* batch mode would run the analysis again after this block
quit
.endc
.end
