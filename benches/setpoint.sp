stimpump setpoint of divider and error amplifier at DC
.param vset=9
.param rangebit={vset > 7 ? 1 : 0}
.param mc_mm_switch=1

vcore vdd 0 {vdd}
vhigh vddh 0 {vddh}
vrefsrc vref_src 0 1.2
rref vref_src vref 1k
ibias vdd ibias 5u
ven en 0 {vdd}
vrangeset rangeq 0 {rangebit*vdd}
vout vout 0 {vset}

xdivider vout tap rangeq en vddh vdd 0 divider
xamp vref tap vctl ibias en vdd 0 error_amp
xdroop vref tap boost en ibias vdd 0 droop_comp

* the VCO control sits mid-range in regulation
.dc vout {vset*0.95} {vset*1.05} {vset*1e-4}
.meas dc vcross find v(vout) when v(vctl)=0.9 cross=1
.meas dc vout_err_pct param='(vcross-vset)/vset*100'
.end
