* stimpump top level

.subckt stimpump vout vddh vdd vss en range align vref ibias

* pump chain
xstage1 vddh pump1 cka0 ckb0 sega0 segb0 ga0 gb0 vdd vddh vss pump_stage
xstage2 pump1 pump2 cka1 ckb1 sega1 segb1 ga1 gb1 vdd vddh vss pump_stage
xstage3 pump2 vout cka2 ckb2 sega2 segb2 ga2 gb2 vdd vddh vss pump_stage

* output capacitor, 200 pF in ten 20 pF plates
xcout0 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout1 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout2 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout3 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout4 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout5 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout6 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout7 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout8 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout9 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* regulation
xdivider vout tap rangeq en vddh vdd vss divider
xamp vreg tap vctl boost stop rangeq ibias en vdd vss error_amp
xwindow vref vreg tap boost stop wake en ibias vdd vss window_comp
xvco vctl boost stop rangeq en ibias clk wake vdd vss vco

* sequencer; its pins carry the inverted stage clocks
xsequencer clk en range align cka0 cka1 cka2 ckb0 ckb1 ckb2 sega0 sega1 sega2 segb0 segb1 segb2
+ ga0 ga1 ga2 gb0 gb1 gb2 rangeqb vdd vss sequencer_cosim
xrange rangeqb vss vss vdd vdd rangeq sky130_fd_sc_hd__inv_2

* estimated wire loads until drawn
cwire_pump1 pump1 vss 100f
cwire_pump2 pump2 vss 100f
cwire_vout vout vss 200f
cwire_tap tap vss 30f
cwire_vctl vctl vss 30f
cwire_boost boost vss 20f
cwire_stop stop vss 20f
cwire_wake wake vss 20f
cwire_vreg vreg vss 30f
cwire_clk clk vss 30f
cwire_rangeq rangeq vss 20f

.ends stimpump
