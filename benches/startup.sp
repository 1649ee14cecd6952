stimpump start-up from a discharged output at 1 mA
.param tstop=2.4u ten=10n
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

.save v(vout) i(vsupply) v(xdut.clk) v(xdut.boost)
.tran 1n {tstop}

* last entry into the 2% band, judged only if the run ends inside it
.meas tran tband when v(vout)=8.82 cross=last
.meas tran vend avg v(vout) from={tstop-0.3u} to={tstop}
.meas tran startup_us param='abs(vend-9) < 0.18 ? (tband-ten)*1e6 : 99'
.end
