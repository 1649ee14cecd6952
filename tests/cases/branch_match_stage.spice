* Two matched branches for the branch match parser, with the pieces it must leave out

.subckt small_driver in out vss
XCinner out vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XMn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends small_driver

.subckt pump_stage in out cka ckb ga gb vss
Xdrive_a cka plate_a vss small_driver
XCmain_a1 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCmain_a2 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCmain_b1 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=20 l=10
XCextra_a1 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2  $ one instance for two units
XCextra_b1 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCextra_b2 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCgate_a1 na plate_ga sky130_fd_pr__cap_mim_m3_1 w=4
+ l=4
XCgate_b1 nb plate_gb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCwell_a well_a pa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMin_a pa na in in sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
Cpa pa vss 1f
Cpb pb vss 0.6fF  $ with the unit as Magic writes it
Cpb_plate pb plate_b c=0.4f
Cplate_a plate_a vss 0.1p
.ends pump_stage
