stimpump setpoint of divider and error amplifier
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

xdivider vout tap rangeq en vddh vdd 0 divider
xamp vref tap vctl ibias en vdd 0 error_amp
xdroop vref tap boost en ibias vdd 0 droop_comp
cboost boost 0 20f

* Bench servo in place of VCO and pump: it moves VOUT until the control sits mid-range.
* The poly string's model finds no DC operating point at 9 V, so the run starts from zero.
bout vout 0 v={0.97*vset} + v(servo)
bservo 0 servo i=2u*(v(vctl)-0.9)
cservo servo 0 1p

.tran 10n 30u uic
.meas tran vsettled avg v(vout) from=25u to=30u
.meas tran vout_err_pct param='(vsettled-vset)/vset*100'
.meas tran vctl_end avg v(vctl) from=25u to=30u
.end
