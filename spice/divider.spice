* divider: feedback string, range switch and high-side disconnect

.subckt divider vout tap rangeq en vddh vdd vss

* string
* Three sections in the ratio 10 : 8 : 59, each as long as that many 7.88 um units in series
* with their heads, so the taps keep the unit string's ratio.
XRB set9 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=79.1 $ 117 kohm, 10 uA at 9.0 V in all
XRM set5 set9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=63.27
XRT top set5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=466.83

* compensation
* Each section has a capacitance in inverse ratio to its resistance, built from one unit cell so that the ratio holds over the MIM corners.
* The top section gets a 202 fF trim above the exact ratio, for the tap load and for the poly's own capacitance to substrate.
* The tap load (amplifier and comparator inputs, wire) is counted at both taps, and a dummy of the same size hangs on the tap that is not selected.
* A ratio error here decays only through the string, with a time constant near 1 us. With a 350 fF dummy and 132 fF of trim the taps read 1.7% (5.0 V)
* and 1.1% (9.0 V) low for the first microsecond after closing, enough with the wake's load to trip boost.
XCT set5 top sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.48 pF unit cell, bottom plate on the driven top node
XCTT set5 top sky130_fd_pr__cap_mim_m3_1 w=10.05 l=10.05 $ 202 fF
XCM set5 set9 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=7 $ 10.94 pF with the trim cell below
XCMT set5 set9 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=10.1
XCB set9 vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=5 $ 8.25 pF with the trim cell below
XCBT set9 vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=15.25
* estimated wire load, 1% of each MIM on its bottom plate
CWT top vss 15.0f
CWM set9 vss 109.0f

* range switch and dummy
XS9 tap sel9 set9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5 tap sel5 set5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD9 dummy sel5 set9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5 dummy sel9 set5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5P dummy sel5 set5 vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an nmos alone cannot pass the 2.2 V of this tap
XCD dummy vss sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28 $ 467 fF, the tap load, bottom plate on vss

* range level shifter
XIN rangeq_b rangeq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP rangeq_b rangeq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN9 sel5 rangeq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN5 sel9 rangeq_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP9 sel9 sel5 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP5 sel5 sel9 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* disconnect, each pmos in its own well
XMU mid upper vout vout sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the stack drops 7 to 14 mV at 10 uA
XML top lower mid mid sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wider, its gate drive is only 2.5 V at 5.0 V
* the lower device's own n-well to the substrate, 24 x 3.5 um
XWL vss mid sky130_fd_pr__model__parasitic__diode_pd2nw area=84 perim=55

* lower gate
* The lower gate sits at half of vout whether the disconnect is open or closed, set by a diode ladder at DC and by a capacitive divider on edges. This keeps every oxide of the stack below 4.8 V without switching the gate.
XG1 l1 l1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ well below 100 nA at 9.4 V
XG2 l2 l2 l1 l1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG3 l3 l3 l2 l2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4 l4 l4 l3 l3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG5 lower lower l4 l4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG6 l6 l6 lower lower sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG7 l7 l7 l6 l6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG8 l8 l8 l7 l7 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG9 l9 l9 l8 l8 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG10 vss vss l9 l9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGU lower vout sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 0.4 pF, bottom plate on vout
XCGL lower vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
CWG vout vss 4.0f $ estimated wire load, 1% of XCGU on its bottom plate

* middle node hold
* While open, a weak diode chain from vout keeps the middle node near the lower gate, so that leakage cannot pull it down and load the upper gate-drain oxide.
XH1 m1 m1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ conducts only while open
XH2 m2 m2 m1 m1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH3 m3 m3 m2 m2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH4 m4 m4 m3 m3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH5 mid mid m4 m4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* upper gate
XRU vout upper vss sky130_fd_pr__res_xhigh_po w=0.35 l=1356.0 $ 10 Mohm, opens the stack in about 0.5 us
XK1 k1 k1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, 2.8 to 3.5 V over three diodes
XK2 k2 k2 k1 k1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3 upper upper k2 k2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC upper lower sink vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate on the lower gate, so its drain oxide holds 4.7 V while open
XMS sink en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the stack closed with under 1 uA
XCS sink vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF absorbs the channel charge of the sink gates, which lifted the bare node to 13 V
XMP sink pulse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong sink for about 90 ns after en rises

* closing pulse
XEI en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRD en late vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ 220 kohm
XCL late vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, bottom plate on vss
XDIS late en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLI late_b late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA nand en stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB stack late_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC nand en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND nand late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPI pulse nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP pulse nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends divider
