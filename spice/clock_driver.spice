* Bottom-plate clock drivers

.subckt clock_driver in out vdd vddh vss

* input complement
XMcn in_b in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcp in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shifter
XMln1 shift_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ overpowers XMlp1 with a 1.71 V gate at slow_cold
XMln2 shift in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlp1 shift_b shift vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlp2 shift shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The falling in_b edge couples through XMln2 into the lightly loaded shift node and
* takes it 0.6 V below ground, which forward-biases its drain junction. This MIM
* keeps it above -0.3 V.
XCshift shift vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8  $ 30 fF

* predrivers
* Each output device has its own predriver, strong in the direction that turns it off,
* so the output stage breaks before it makes. In the pump chain this saves about 4% of
* the VDDH power against one shared predriver.
XM2pn gate_p shift_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ slow turn-on of M3p
XM2pp gate_p shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ fast turn-off of M3p
XM2nn gate_n shift_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ fast turn-off of M3n
XM2np gate_n shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ slow turn-on of M3n

* output
XM3n out gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 1.2 ns fall into 12 pF at slow_cold
XM3p out gate_p vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58  $ 1.2 ns rise into 12 pF at slow_cold

.ends clock_driver

.subckt clock_driver_gate in out vdd vddh vss

* input complement
XMcn in_b in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcp in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shifter
XMln1 shift_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMln2 shift in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMlp1 shift_b shift vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMlp2 shift shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCshift shift vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8  $ 30 fF, as in clock_driver

* predrivers
XM2pn gate_p shift_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2pp gate_p shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2nn gate_n shift_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2np gate_n shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
XM3n out gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 1.0 ns edges into 2 pF at slow_cold
XM3p out gate_p vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends clock_driver_gate
