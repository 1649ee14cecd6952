* Cross-coupled pump stage

.subckt pump_stage in out cka ckb cka2 ckb2 ga gb vdd vddh vss

* bottom-plate drivers
* A segment plate floats from its main edge to its own, so it follows the main node
* instead of sinking that node's rise to ground.
Xdrive_a cka plate_a vdd vddh vss clock_driver
Xdrive_a2 cka cka2 plate_a2 vdd vddh vss segment_driver
Xdrive_b ckb plate_b vdd vddh vss clock_driver
Xdrive_b2 ckb ckb2 plate_b2 vdd vddh vss segment_driver
Xdrive_ga ga plate_ga vdd vddh vss clock_driver_gate
Xdrive_gb gb plate_gb vdd vddh vss clock_driver_gate

* branch A capacitors, top plate first, all of one unit size for the drawn array
XCmain_a1 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 10 pF as 10 units of 1.0 pF
XCmain_a2 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_a3 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_a4 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_a5 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_a6 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_a7 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_a8 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_a9 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_a10 pa plate_a sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_a1 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 12 pF as 12 units
XCextra_a2 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_a3 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_a4 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_a5 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_a6 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_a7 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_a8 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_a9 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_a10 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_a11 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_a12 pa plate_a2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCgate_a1 na plate_ga sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 2 pF as 2 units
XCgate_a2 na plate_ga sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* branch B capacitors
XCmain_b1 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_b2 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_b3 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_b4 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_b5 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_b6 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_b7 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_b8 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_b9 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCmain_b10 pb plate_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b1 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b2 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b3 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b4 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b5 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b6 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b7 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b8 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b9 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b10 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b11 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCextra_b12 pb plate_b2 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCgate_b1 nb plate_gb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCgate_b2 nb plate_gb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* input switches and refresh pair
* The p-well and its deep n-well sit on the stage input, so the n+ diode that conducts
* first when a main node falls returns its charge to the input.
* During a start-up the inputs of stages 2 and 3 swing by up to 3 V within a slot. The
* refresh pair must track that swing, or a gate refreshed while its input was high is
* boosted from there and puts VDDH plus the swing across the input NMOS oxide.
XMin_a pa na in in sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 55 ohm at 2.8 V gate drive, slow_cold
XMin_b pb nb in in sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMrefresh_a na nb in in sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ tracks the start-up swing of the input
XMrefresh_b nb na in in sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output switches, each in its own n-well
* The segment packet passes after the partner node has been charged to the stage
* input, so these devices then have only the stage drop and the sag as gate drive.
* They are sized for that packet rather than for the main one.
XMout_a out pb pa well_a sky130_fd_pr__pfet_g5v0d10v5 w=350 l=0.5 ad=101.5 as=101.5 pd=700.58 ps=700.58  $ about 1.3 V of gate drive at 9.0 V, slow_cold
XMout_b out pa pb well_b sky130_fd_pr__pfet_g5v0d10v5 w=350 l=0.5 ad=101.5 as=101.5 pd=700.58 ps=700.58

* well switches, each n-well to the higher of its main node and the output
XMwell_a1 well_a out pa well_a sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ follows a main node that jumps all of VDDH at its edge
XMwell_a2 well_a pa out well_a sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMwell_b1 well_b out pb well_b sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMwell_b2 well_b pb out well_b sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* well lift
* In the 5.0 V range a main node rises less than a threshold above the output in its
* park slot, so the well switch stays off and the well would follow through the source
* junction. A small MIM lifts the well with the node. A larger one pulls the well below
* the output when the node falls.
XCwell_a well_a pa sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pF
XCwell_b well_b pb sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* start-up diode
* With a discharged output the first falling clocks pull the inputs of stages 2 and 3
* about 1 V below ground through the input switches, and the deep n-well with them.
* This diode-connected NMOS in the input p-well holds the output within a diode drop
* of the input until the pump takes over. In operation it is reversed by VDDH - D.
XMstart in in out in sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends pump_stage

* Segment driver: pulled up by its own clock, pulled down by the main clock, and open between
.subckt segment_driver main segment out vdd vddh vss

* input complements
XMmain_n main_b main vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmain_p main_b main vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMseg_n segment_b segment vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMseg_p segment_b segment vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shifters, as in clock_driver
XMln1 main_shift_b main vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMln2 main_shift main_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlp1 main_shift_b main_shift vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlp2 main_shift main_shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCmain_shift main_shift vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XMsn1 segment_shift_b segment vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsn2 segment_shift segment_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsp1 segment_shift_b segment_shift vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsp2 segment_shift segment_shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCsegment_shift segment_shift vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

* predrivers, fast in the direction that turns the output device off
* XM2pn is deliberately weak. The segment edge then comes about half a slot late at
* slow_cold and rises slowly, so its packet follows the main packets that the next
* stage's falling edge starts in the same slot instead of landing on them. The slow
* edge also keeps the main plate from being pushed above VDDH.
XM2pn gate_p segment_shift_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ delay and slope of the segment edge
XM2pp gate_p segment_shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2nn gate_n main_shift_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2np gate_n main_shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output
XM3n out gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ falls with the main plate
XM3p out gate_p vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58  $ carries the second packet's transfer

* floor while open
* In the 5.0 V range the open plate follows its main node's sag below ground. This
* follower from VDDH catches it near VDD less a threshold and is off while the plate
* is higher. Its gate is gate_n inverted on VDD, so it turns on only after XM3n is off.
XMfloor_n floor_gate gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turns the follower off before XM3n turns on
XMfloor_p floor_gate gate_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ only a small gate to charge
XMfloor vddh floor_gate out vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ carries the 12 pF sag current at fast_hot

.ends segment_driver
