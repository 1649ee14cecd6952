* Cross-coupled pump stage

.subckt pump_stage in out cka ckb cka2 ckb2 ga gb vdd vddh vss

* bottom-plate drivers
Xdrive_a cka plate_a vdd vddh vss clock_driver
Xdrive_a2 cka2 plate_a2 vdd vddh vss clock_driver
Xdrive_b ckb plate_b vdd vddh vss clock_driver
Xdrive_b2 ckb2 plate_b2 vdd vddh vss clock_driver
Xdrive_ga ga plate_ga vdd vddh vss clock_driver_gate
Xdrive_gb gb plate_gb vdd vddh vss clock_driver_gate

* branch A capacitors, top plate first
XCmain_a1 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72  $ 10 pF as 6 x 1.67 pF
XCmain_a2 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCmain_a3 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCmain_a4 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCmain_a5 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCmain_a6 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCextra_a1 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13  $ 12 pF as 7 x 1.71 pF
XCextra_a2 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCextra_a3 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCextra_a4 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCextra_a5 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCextra_a6 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCextra_a7 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCgate_a1 na plate_ga sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 2 pF as 2 x 1.0 pF
XCgate_a2 na plate_ga sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* branch B capacitors
XCmain_b1 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCmain_b2 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCmain_b3 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCmain_b4 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCmain_b5 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCmain_b6 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XCextra_b1 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCextra_b2 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCextra_b3 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCextra_b4 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCextra_b5 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCextra_b6 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCextra_b7 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
XCgate_b1 nb plate_gb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCgate_b2 nb plate_gb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* bottom-plate wire loads, estimated as 1% of each MIM
Cwire_a plate_a vss 0.1p
Cwire_a2 plate_a2 vss 0.12p
Cwire_ga plate_ga vss 0.02p
Cwire_b plate_b vss 0.1p
Cwire_b2 plate_b2 vss 0.12p
Cwire_gb plate_gb vss 0.02p

* input switches and refresh pair
* The p-well and its deep n-well sit on the stage input, so the n+ diode that conducts
* first when a main node falls returns its charge to the input.
XMin_a pa na in in sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 55 ohm at 2.8 V gate drive, slow_cold
XMin_b pb nb in in sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMrefresh_a na nb in in sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ only restores leakage and coupling loss
XMrefresh_b nb na in in sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output switches, each in its own n-well
XMout_a out pb pa well_a sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 65 ohm at 2.7 V gate drive, slow_cold
XMout_b out pa pb well_b sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* well switches, each n-well to the higher of its main node and the output
XMwell_a1 well_a out pa well_a sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ p+ to n-well under 0.4 V at fast_hot
XMwell_a2 well_a pa out well_a sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMwell_b1 well_b out pb well_b sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMwell_b2 well_b pb out well_b sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* start-up diode
* With a discharged output the first falling clocks pull the inputs of stages 2 and 3
* about 1 V below ground through the input switches, and the deep n-well with them.
* This diode-connected NMOS in the input p-well holds the output within a diode drop
* of the input until the pump takes over. In operation it is reversed by VDDH - D.
XMstart in in out in sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends pump_stage
