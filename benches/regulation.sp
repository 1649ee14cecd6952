stimpump regulation from its operating point
.param vset=9 iload=1m
.param rangebit={vset > 7 ? 1 : 0}
* A loaded window spans several stage periods once the loop has settled. With no load
* a packet comes every few microseconds, and the mean is taken over whole packet periods.
* At 5.0 V the packets are larger and come about 6 us apart at fast_hot, so that window is longer.
.param tfrom={iload > 0 ? 0.8u : 1.2u} tstop={iload > 0 ? 1.1u : (vset > 7 ? 7u : 20u)}
.include ../spice/stimpump.spice
.include ../spice/pump_stage.spice
.include ../spice/sequencer_cosim.spice
.include harness.spice
.include operating_point.spice

ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
vrangeset range_src 0 {rangebit*vdd}
valignset align_src 0 0
* load on once the wake delay has passed
iload vout 0 pwl(0 0 320n 0 330n {iload})
bsetting setting 0 v={vset}
bfrom from 0 v={tfrom}

.save v(vout) v(setting) v(from) i(vsupply) i(vcore) v(xdut.cka0) v(xdut.cka1) v(xdut.cka2) v(xdut.vctl)
* With no load the VCO is stopped between packets, and the steps may grow to 10 ns there.
.param tmax={iload > 0 ? 1n : 10n}
.tran 1n {tstop} 0 {tmax}

* ripple and efficiency, loaded
.meas tran vmean avg v(vout) from={tfrom} to={tstop}
.meas tran vpp pp v(vout) from={tfrom} to={tstop}
.meas tran ripple_mv param='vpp*1000'
.meas tran ihigh avg i(vsupply) from={tfrom} to={tstop}
.meas tran icore avg i(vcore) from={tfrom} to={tstop}
.meas tran efficiency_pct param='100*vmean*iload/(-ihigh*vddh - icore*vdd + 5u*vdd)'

.control
run
wrdata regulation_vout.txt v(vout) v(setting) v(from)
wrdata regulation_waves.txt v(vout) v(xdut.cka0) v(xdut.cka1) v(xdut.cka2) v(xdut.vctl)
* batch mode would run the analysis again after this block
quit
.endc
.end
