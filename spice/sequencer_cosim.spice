* sequencer netlist in Icarus through d_cosim, a kit inverter on each output

* Every output pin carries the complement of the sequencer output it is named after.
.subckt sequencer_cosim clk en range_i align cka0 cka1 cka2 ckb0 ckb1 ckb2 seg_a0 seg_a1
+ seg_a2 seg_b0 seg_b1 seg_b2 ga0 ga1 ga2 gb0 gb1 gb2 range_q vdd vss

* bridges and logic
ain [clk en range_i align] [q_clk q_en q_range_i q_align] seq_in
aseq [q_clk q_en q_range_i q_align] [ q_cka2 q_cka1 q_cka0 q_ckb2 q_ckb1 q_ckb0 q_seg_a2
+ q_seg_a1 q_seg_a0 q_seg_b2 q_seg_b1 q_seg_b0 q_ga2 q_ga1 q_ga0 q_gb2 q_gb1 q_gb0
+ q_range_q ] seq_logic
aout [ q_cka2 q_cka1 q_cka0 q_ckb2 q_ckb1 q_ckb0 q_seg_a2 q_seg_a1 q_seg_a0 q_seg_b2
+ q_seg_b1 q_seg_b0 q_ga2 q_ga1 q_ga0 q_gb2 q_gb1 q_gb0 q_range_q ]
+ [ v_cka2 v_cka1 v_cka0 v_ckb2 v_ckb1 v_ckb0 v_seg_a2 v_seg_a1 v_seg_a0 v_seg_b2 v_seg_b1
+ v_seg_b0 v_ga2 v_ga1 v_ga0 v_gb2 v_gb1 v_gb0 v_range_q ] seq_out

* Bridge edges are set near 50 ps, since the 1 ns defaults would eat most of a slot.
* When Icarus answers a clock edge, d_cosim cuts the analog step to a third of its own delay past
* that answer. With 50 ps the redone step often fell short of it, and ngspice reported a time
* reversal in the Icarus shim, so the logic answers after 300 ps, about a flop's clock-to-output
* at tt, and the input bridge adds only 1 ps.
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)
.model seq_logic d_cosim(simulation="ivlng" delay=300p irreversible=1
+ sim_args=["$ROOT/build/sequencer/sequencer.vvp"])

* output inverters
xinv_cka0 v_cka0 vss vss vdd vdd cka0 sky130_fd_sc_hd__inv_2
xinv_cka1 v_cka1 vss vss vdd vdd cka1 sky130_fd_sc_hd__inv_2
xinv_cka2 v_cka2 vss vss vdd vdd cka2 sky130_fd_sc_hd__inv_2
xinv_ckb0 v_ckb0 vss vss vdd vdd ckb0 sky130_fd_sc_hd__inv_2
xinv_ckb1 v_ckb1 vss vss vdd vdd ckb1 sky130_fd_sc_hd__inv_2
xinv_ckb2 v_ckb2 vss vss vdd vdd ckb2 sky130_fd_sc_hd__inv_2
xinv_seg_a0 v_seg_a0 vss vss vdd vdd seg_a0 sky130_fd_sc_hd__inv_2
xinv_seg_a1 v_seg_a1 vss vss vdd vdd seg_a1 sky130_fd_sc_hd__inv_2
xinv_seg_a2 v_seg_a2 vss vss vdd vdd seg_a2 sky130_fd_sc_hd__inv_2
xinv_seg_b0 v_seg_b0 vss vss vdd vdd seg_b0 sky130_fd_sc_hd__inv_2
xinv_seg_b1 v_seg_b1 vss vss vdd vdd seg_b1 sky130_fd_sc_hd__inv_2
xinv_seg_b2 v_seg_b2 vss vss vdd vdd seg_b2 sky130_fd_sc_hd__inv_2
xinv_ga0 v_ga0 vss vss vdd vdd ga0 sky130_fd_sc_hd__inv_2
xinv_ga1 v_ga1 vss vss vdd vdd ga1 sky130_fd_sc_hd__inv_2
xinv_ga2 v_ga2 vss vss vdd vdd ga2 sky130_fd_sc_hd__inv_2
xinv_gb0 v_gb0 vss vss vdd vdd gb0 sky130_fd_sc_hd__inv_2
xinv_gb1 v_gb1 vss vss vdd vdd gb1 sky130_fd_sc_hd__inv_2
xinv_gb2 v_gb2 vss vss vdd vdd gb2 sky130_fd_sc_hd__inv_2
xinv_range_q v_range_q vss vss vdd vdd range_q sky130_fd_sc_hd__inv_2

* wire to the stages, estimated
cwire_cka0 cka0 vss 50f
cwire_cka1 cka1 vss 50f
cwire_cka2 cka2 vss 50f
cwire_ckb0 ckb0 vss 50f
cwire_ckb1 ckb1 vss 50f
cwire_ckb2 ckb2 vss 50f
cwire_seg_a0 seg_a0 vss 50f
cwire_seg_a1 seg_a1 vss 50f
cwire_seg_a2 seg_a2 vss 50f
cwire_seg_b0 seg_b0 vss 50f
cwire_seg_b1 seg_b1 vss 50f
cwire_seg_b2 seg_b2 vss 50f
cwire_ga0 ga0 vss 50f
cwire_ga1 ga1 vss 50f
cwire_ga2 ga2 vss 50f
cwire_gb0 gb0 vss 50f
cwire_gb1 gb1 vss 50f
cwire_gb2 gb2 vss 50f

.ends sequencer_cosim
