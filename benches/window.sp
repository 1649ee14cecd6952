stimpump window comparator thresholds and delays
.param vnom={1.2*75/77}

* supplies, reference, and the bias switched with EN as the SoC does
vcore vdd 0 {vdd}
vrefsrc vref_src 0 1.2
rref vref_src vref 1k
vbiassupply bias_supply 0 {vdd}
bbias bias_supply ibias i = {5u/vdd} * min(max(v(en_src), 0), {vdd})
xbiasdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable, and wake 150 ns later as the VCO gives it
ven en_src 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_src en 200
vwake wake_src 0 pwl(0 0 170n 0 170.2n {vdd})
rwake wake_src wake 200

* tap: 20 uV/ns ramps through each threshold, then 1 mV/ns ramps from the regulation point
* The slow ramps read each threshold about 0.05% late, from the comparator's lag. Each delay runs from the
* fast ramp's crossing of that threshold to the output's crossing of 0.8 V.
vfb fb_src 0 pwl(0 {vnom} 400n {vnom}
+ 450n {vnom*0.991} 1150n {vnom*0.979} 1200n {vnom}
+ 1250n {vnom*1.013} 2000n {vnom*1.028} 2050n {vnom}
+ 2150n {vnom} 2185n {vnom-35m} 2250n {vnom-35m} 2300n {vnom}
+ 2400n {vnom} 2440n {vnom+40m} 2500n {vnom+40m})
rfb fb_src fb 1k

xwindow vref vreg fb boost stop wake en ibias vdd 0 window_comp

* loads: error amplifier reference, VCO and amplifier steering inputs
camp vreg 0 100f
cboostvco boost 0 30f
cboostamp boost 0 30f
cstopvco stop 0 30f
cstopamp stop 0 30f

.save v(fb) v(vreg) v(boost) v(stop) i(vcore) i(vrefsrc)
.tran 0.5n 2500n

.control
run
meas tran vreg_dc avg v(vreg) from=300n to=400n
meas tran boost_trip find v(fb) when v(boost)=0.8 rise=1 from=400n to=1200n
meas tran stop_trip find v(fb) when v(stop)=0.8 rise=1 from=1200n to=2050n
let boost_threshold_pct = (boost_trip/vreg_dc-1)*100
let stop_threshold_pct = (stop_trip/vreg_dc-1)*100
meas tran boost_cross when v(fb)=$&boost_trip fall=1 from=2150n to=2250n
meas tran boost_edge when v(boost)=0.8 rise=1 from=2150n to=2250n
meas tran stop_cross when v(fb)=$&stop_trip rise=1 from=2400n to=2500n
meas tran stop_edge when v(stop)=0.8 rise=1 from=2400n to=2500n
let boost_delay_ns = (boost_edge-boost_cross)*1e9
let stop_delay_ns = (stop_edge-stop_cross)*1e9
meas tran boost_wake max v(boost) from=0 to=400n
meas tran stop_wake max v(stop) from=0 to=400n
let wake_glitch_v = max(boost_wake, stop_wake)
meas tran idle_current avg i(vcore) from=300n to=400n
meas tran off_current avg i(vcore) from=5n to=19n
meas tran vref_current avg i(vrefsrc) from=300n to=400n
let supply_ua = -idle_current*1e6
let disabled_na = -off_current*1e9
let vref_load_ua = -vref_current*1e6
print boost_threshold_pct stop_threshold_pct boost_delay_ns stop_delay_ns wake_glitch_v supply_ua disabled_na vref_load_ua
quit
.endc
.end
