stimpump supply current at 9.0 V with no load, then disabled
.param vset=9 iload=0
.param tnoload=9u tstop=12u
.include ../spice/stimpump.spice
.include ../spice/pump_stage.spice
.include ../spice/sequencer_cosim.spice
.include harness.spice
.include operating_point.spice

ven en_src 0 pwl(0 0 5n 0 5.2n {vdd} {tnoload} {vdd} {tnoload+0.2n} 0)
vrangeset range_src 0 {vdd}
valignset align_src 0 0
.save v(vout) i(vsupply) i(vcore)
* the VCO is stopped between packets, and the steps may grow to 10 ns there
.tran 1n {tstop} 0 10n

* No load over the last 8 us enabled, bias included. A window of a few packet periods
* that does not start at a trough carries up to one packet's charge too many or too few.
.meas tran ihigh_on avg i(vsupply) from={tnoload-8u} to={tnoload}
.meas tran icore_on avg i(vcore) from={tnoload-8u} to={tnoload}
.meas tran noload_ua param='(-ihigh_on - icore_on + 5u)*1e6'

* disabled, after 2 us to settle
.meas tran ihigh_off avg i(vsupply) from={tstop-1u} to={tstop}
.meas tran icore_off avg i(vcore) from={tstop-1u} to={tstop}
.meas tran disabled_ua param='(abs(ihigh_off) + abs(icore_off))*1e6'
.end
