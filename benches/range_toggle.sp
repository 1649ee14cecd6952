stimpump range change with EN held, taking effect at the next wake
.param vset=9 iload=1m
.param rangebit={vset > 7 ? 1 : 0}
.param vnew={vset > 7 ? 5 : 9}

* RANGE flips while running, the macro parks and wakes again
.param ttoggle=0.45u tpark=0.75u twake=0.85u
* A downward change at no load waits for the divider to discharge 200 pF, about 0.1 ms.
* The larger print step lets the solver stride through that idle stretch.
.param tstop={vset > 7 ? (iload > 0 ? 3u : 140u) : 3u}
.param tstep={tstop > 10u ? 5n : 1n}

.include ../spice/stimpump.spice
.include ../spice/pump_stage.spice
.include ../spice/sequencer_cosim.spice
.include harness.spice
.include operating_point.spice

ven en_src 0 pwl(0 0 5n 0 5.2n {vdd} {tpark} {vdd} {tpark+0.2n} 0 {twake} 0 {twake+0.2n} {vdd})
vrangeset range_src 0 pwl(0 {rangebit*vdd} {ttoggle} {rangebit*vdd} {ttoggle+0.2n} {(1-rangebit)*vdd})
valignset align_src 0 0
* The load stays on through the park, as a stimulator's electrodes would hold it.
iload vout 0 pwl(0 0 320n 0 330n {iload})
bsetting setting 0 v={vnew}
bwake wake_time 0 v={twake}

.save v(vout) v(setting) v(wake_time) v(xdut.rangeq) v(xdut.clk) v(xdut.tap) v(xdut.vreg) v(xdut.vctl) v(xdut.boost) v(xdut.stop) v(xdut.wake)
.tran {tstep} {tstop}

* range latch and output before the park, with RANGE already changed
.meas tran range_held avg v(xdut.rangeq) from={ttoggle+50n} to={tpark}
.meas tran range_after avg v(xdut.rangeq) from={twake+50n} to={twake+100n}
.meas tran vout_at_park find v(vout) at={tpark}
.meas tran held_err_pct param='(vout_at_park-vset)/vset*100'
.meas tran range_held_bit param='range_held/vdd'
.meas tran range_after_bit param='range_after/vdd'

.meas tran vout_end find v(vout) at={tstop-tstep}
.meas tran end_err_pct param='(vout_end-vnew)/vnew*100'

.control
run
wrdata range_toggle_vout.txt v(vout) v(setting) v(wake_time)
wrdata range_toggle_control.txt v(xdut.tap) v(xdut.vreg) v(xdut.vctl) v(xdut.boost) v(xdut.stop) v(xdut.clk)
quit
.endc
.end
