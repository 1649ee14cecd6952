stimpump no-load regulation from an output started off its setting
.param vset=9 offset=3 iload=0
* signoff takes a swept parameter only where it appears alone in braces
.param shift={offset}
.param vstart={vset*(1 + shift/100)}
.param rangebit={vset > 7 ? 1 : 0}
* From 3% high the output first decays on the divider's 10 uA for a few microseconds, and
* the packets that follow come a few microseconds apart.
.param tstop=16u

.include ../spice/stimpump.spice
.include ../spice/pump_stage.spice
.include ../spice/sequencer_cosim.spice
.include harness.spice
.include operating_point.spice
* This .ic comes after operating_point.spice's, so its VOUT replaces the setting there and the
* stages keep their operating point.
.ic v(vout)={vstart}

ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
vrangeset range_src 0 {rangebit*vdd}
valignset align_src 0 0
bsetting setting 0 v={vset}

.save v(vout) v(setting) v(xdut.clk) v(xdut.boost) v(xdut.stop) v(xdut.vctl)
+ v(xdut.cka2) v(xdut.ckb2) v(xdut.sega2) v(xdut.segb2) v(xdut.ga2) v(xdut.gb2) v(xdut.xstage3.pa) v(xdut.xstage3.pb)
* steps up to 10 ns while the VCO is stopped
.tran 1n {tstop} 0 10n
.meas tran vout_start find v(vout) at=1n
.meas tran start_pct param='(vout_start-vset)/vset*100'

.control
run
wrdata noload_start_vout.txt v(vout) v(setting)
wrdata noload_start_control.txt v(xdut.clk) v(xdut.boost) v(xdut.stop) v(xdut.vctl)
wrdata noload_start_stage3.txt v(xdut.cka2) v(xdut.ckb2) v(xdut.sega2) v(xdut.segb2) v(xdut.ga2) v(xdut.gb2) v(xdut.xstage3.pa) v(xdut.xstage3.pb)
quit
.endc
.end
