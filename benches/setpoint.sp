stimpump setpoint of divider, error amplifier and regulation point
.param vset=9
.param rangebit={vset > 7 ? 1 : 0}
.param mc_mm_switch=1

vcore vdd 0 {vdd}
vhigh vddh 0 {vddh}
vrefsrc vref_src 0 1.2
rref vref_src vref 1k
ibias vdd ibias 5u
ven en 0 {vdd}
vwake wake 0 0
vrangeset rangeq 0 {rangebit*vdd}

xdivider vout tap rangeq en vddh vdd 0 divider
xwindow vref vreg tap boost stop wake en ibias vdd 0 window_comp
xamp vreg tap vctl boost stop rangeq ibias en vdd 0 error_amp
cboost boost 0 60f
cstop stop 0 60f

* bench servo in place of VCO and pump
* The amplifier output is held at mid-range and the servo moves VOUT until the output current is zero,
* so the 40 pF compensation, which the amplifier's few uS would take tens of microseconds to charge, plays no part.
* The poly string's model finds no DC operating point at 9 V, so the run starts from an initial condition near the end point.
* Wake is held low, so the window comparator loads the tap and the reference but does not steer the amplifier.
vhold vctl 0 0.9
bout vout 0 v={vset} + v(servo)
bservo 0 servo i=30*i(vhold)
cservo servo 0 1p
.ic v(servo)=0 v(xamp.mid)=0.9 v(xamp.comp)=0.9

.tran 10n 2u uic
.meas tran vsettled avg v(vout) from=1.5u to=2u
.meas tran vout_err_pct param='(vsettled-vset)/vset*100'
.meas tran vout_drift avg v(vout) from=1u to=1.5u
.meas tran settle_pct param='(vsettled-vout_drift)/vset*100'
.end
