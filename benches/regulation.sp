stimpump regulation from an output charged to its setting
.param vset=9 iload=1m
.param rangebit={vset > 7 ? 1 : 0}
* No load runs longer, since its transfers are microseconds apart and the pump idles between them.
.param tstop={iload > 0 ? 2.2u : 8u} tfrom={iload > 0 ? 1.2u : 2u}
.include ../spice/stimpump.spice
.include ../spice/pump_stage.spice
.include ../spice/sequencer_cosim.spice
.include harness.spice

ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
vrangeset range_src 0 {rangebit*vdd}
valignset align_src 0 0
* load on once the wake delay has passed
iload vout 0 pwl(0 0 160n 0 170n {iload})
* compensation node near its operating point, so the loop starts close to it (at no load the VCO stops below about 0.63 V)
.ic v(vout)={vset} v(xdut.xamp.zero)={iload > 0 ? 1.0 : 0.6}

.save v(vout) i(vsupply) i(vcore) v(xdut.cka0) v(xdut.cka1) v(xdut.cka2) v(xdut.clk) v(xdut.vctl) v(xdut.boost)
.tran 1n {tstop}

* accuracy and ripple
.meas tran vmean avg v(vout) from={tfrom} to={tstop}
.meas tran vout_err_pct param='(vmean-vset)/vset*100'
.meas tran vpp pp v(vout) from={tfrom} to={tstop}
.meas tran ripple_mv param='vpp*1000'

* efficiency against VDDH, VDD and bias power
.meas tran ihigh avg i(vsupply) from={tfrom} to={tstop}
.meas tran icore avg i(vcore) from={tfrom} to={tstop}
.meas tran efficiency_pct param='100*vmean*iload/(-ihigh*vddh - icore*vdd + 5u*vdd)'

.control
run
wrdata regulation_waves.txt v(vout) v(xdut.cka0) v(xdut.cka1) v(xdut.cka2) v(xdut.vctl) v(xdut.boost)
* batch mode would run the analysis again after this block
quit
.endc
.end
