* sequencer netlist in Icarus, a kit inverter on every output

* The pins carry the complement of the sequencer's outputs, since each clock_driver inverts again.
.subckt sequencer_cosim clk en range_i align cka0 cka1 cka2 ckb0 ckb1 ckb2 sega0 sega1 sega2 segb0 segb1 segb2
+ ga0 ga1 ga2 gb0 gb1 gb2 rangeqb vdd vss

* bridges with short delays and 60 ps edges, not the 1 ns defaults
* An input bridge delay of tens of ps let the analog solver fall behind Icarus after a clock edge
* ("time reversal in Icarus Shim VPI"), so the inputs switch 1 ps after their crossing.
abridge_in [clk en range_i align] [clk_d en_d range_d align_d] to_logic
asequencer [clk_d en_d range_d align_d] [cka_d2 cka_d1 cka_d0 ckb_d2 ckb_d1 ckb_d0 sega_d2 sega_d1
+ sega_d0 segb_d2 segb_d1 segb_d0 ga_d2 ga_d1 ga_d0 gb_d2 gb_d1 gb_d0 rangeq_d] sequencer_netlist
abridge_out [cka_d2 cka_d1 cka_d0 ckb_d2 ckb_d1 ckb_d0 sega_d2 sega_d1 sega_d0 segb_d2 segb_d1
+ segb_d0 ga_d2 ga_d1 ga_d0 gb_d2 gb_d1 gb_d0 rangeq_d] [cka_a2 cka_a1 cka_a0 ckb_a2 ckb_a1 ckb_a0
+ sega_a2 sega_a1 sega_a0 segb_a2 segb_a1 segb_a0 ga_a2 ga_a1 ga_a0 gb_a2 gb_a1 gb_a0 rangeq_a]
+ to_volts

.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)
.model sequencer_netlist d_cosim(delay=50p simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"])

* output inverters
xinv_cka0 cka_a0 vss vss vdd vdd cka0 sky130_fd_sc_hd__inv_2
xinv_cka1 cka_a1 vss vss vdd vdd cka1 sky130_fd_sc_hd__inv_2
xinv_cka2 cka_a2 vss vss vdd vdd cka2 sky130_fd_sc_hd__inv_2
xinv_ckb0 ckb_a0 vss vss vdd vdd ckb0 sky130_fd_sc_hd__inv_2
xinv_ckb1 ckb_a1 vss vss vdd vdd ckb1 sky130_fd_sc_hd__inv_2
xinv_ckb2 ckb_a2 vss vss vdd vdd ckb2 sky130_fd_sc_hd__inv_2
xinv_sega0 sega_a0 vss vss vdd vdd sega0 sky130_fd_sc_hd__inv_2
xinv_sega1 sega_a1 vss vss vdd vdd sega1 sky130_fd_sc_hd__inv_2
xinv_sega2 sega_a2 vss vss vdd vdd sega2 sky130_fd_sc_hd__inv_2
xinv_segb0 segb_a0 vss vss vdd vdd segb0 sky130_fd_sc_hd__inv_2
xinv_segb1 segb_a1 vss vss vdd vdd segb1 sky130_fd_sc_hd__inv_2
xinv_segb2 segb_a2 vss vss vdd vdd segb2 sky130_fd_sc_hd__inv_2
xinv_ga0 ga_a0 vss vss vdd vdd ga0 sky130_fd_sc_hd__inv_2
xinv_ga1 ga_a1 vss vss vdd vdd ga1 sky130_fd_sc_hd__inv_2
xinv_ga2 ga_a2 vss vss vdd vdd ga2 sky130_fd_sc_hd__inv_2
xinv_gb0 gb_a0 vss vss vdd vdd gb0 sky130_fd_sc_hd__inv_2
xinv_gb1 gb_a1 vss vss vdd vdd gb1 sky130_fd_sc_hd__inv_2
xinv_gb2 gb_a2 vss vss vdd vdd gb2 sky130_fd_sc_hd__inv_2
xinv_rangeqb rangeq_a vss vss vdd vdd rangeqb sky130_fd_sc_hd__inv_2

* wire loads to the stages, estimated
cwire_cka0 cka0 vss 50f
cwire_cka1 cka1 vss 50f
cwire_cka2 cka2 vss 50f
cwire_ckb0 ckb0 vss 50f
cwire_ckb1 ckb1 vss 50f
cwire_ckb2 ckb2 vss 50f
cwire_sega0 sega0 vss 50f
cwire_sega1 sega1 vss 50f
cwire_sega2 sega2 vss 50f
cwire_segb0 segb0 vss 50f
cwire_segb1 segb1 vss 50f
cwire_segb2 segb2 vss 50f
cwire_ga0 ga0 vss 50f
cwire_ga1 ga1 vss 50f
cwire_ga2 ga2 vss 50f
cwire_gb0 gb0 vss 50f
cwire_gb1 gb1 vss 50f
cwire_gb2 gb2 vss 50f

.ends sequencer_cosim
