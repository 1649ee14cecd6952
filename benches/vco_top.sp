stimpump VCO top rate under boost, 9.0 V range
* The VCO with the error amplifier's bias diode, the clock loaded as at the top level
vcore vdd 0 {vdd}
ibias vdd ibias 5u
vrefsrc vref 0 1.2
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
ren en_src en 1k
vboost boost_src 0 pwl(0 0 20n 0 20.2n {vdd})
rboost boost_src boost 1k
vstop stop_src 0 0
rstop stop_src stop 1k
vrange rangeq_src 0 {vdd}
rrange rangeq_src rangeq 1k
vcontrol vctl 0 1.3
xamp vref vref spare boost stop rangeq ibias en vdd 0 error_amp
cspare spare 0 1p
xvco vctl boost stop rangeq en ibias clk wake vdd 0 vco
* the top level's wire on clk; the sequencer's input is a d_cosim bridge
cclk clk 0 30f
cwake wake 0 20f

.tran 20p 1.4u
* 300 periods once the wake delay and the first periods have passed
.meas tran tfirst when v(clk)={vdd/2} rise=100
.meas tran tlast when v(clk)={vdd/2} rise=400
.meas tran period_ns param='(tlast-tfirst)/300*1e9'
.meas tran top_mhz param='1e3/period_ns'
.end
