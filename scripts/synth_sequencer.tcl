# sequencer to sky130_fd_sc_hd cells
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# the kit cells that the RTL instantiates
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/sequencer.sv
yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr build/sequencer/sequencer_synth.v
