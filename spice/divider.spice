* divider: feedback string, range switch and high-side disconnect

.subckt divider vout tap rangeq en vddh vdd vss

* string
XR77 s1 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR76 s2 s1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR75 s3 s2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR74 s4 s3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR73 s5 s4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR72 s6 s5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR71 s7 s6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR70 s8 s7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR69 s9 s8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR68 set9 s9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR67 s11 set9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR66 s12 s11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR65 s13 s12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR64 s14 s13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR63 s15 s14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR62 s16 s15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR61 s17 s16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR60 set5 s17 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR59 s19 set5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR58 s20 s19 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR57 s21 s20 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR56 s22 s21 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR55 s23 s22 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR54 s24 s23 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR53 s25 s24 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR52 s26 s25 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR51 s27 s26 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR50 s28 s27 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR49 s29 s28 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR48 s30 s29 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR47 s31 s30 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR46 s32 s31 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR45 s33 s32 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR44 s34 s33 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR43 s35 s34 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR42 s36 s35 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR41 s37 s36 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR40 s38 s37 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR39 s39 s38 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR38 s40 s39 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR37 s41 s40 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR36 s42 s41 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR35 s43 s42 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR34 s44 s43 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR33 s45 s44 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR32 s46 s45 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR31 s47 s46 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR30 s48 s47 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR29 s49 s48 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR28 s50 s49 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR27 s51 s50 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR26 s52 s51 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR25 s53 s52 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR24 s54 s53 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR23 s55 s54 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR22 s56 s55 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR21 s57 s56 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR20 s58 s57 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR19 s59 s58 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR18 s60 s59 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR17 s61 s60 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR16 s62 s61 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR15 s63 s62 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR14 s64 s63 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR13 s65 s64 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR12 s66 s65 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR11 s67 s66 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR10 s68 s67 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR9 s69 s68 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR8 s70 s69 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR7 s71 s70 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR6 s72 s71 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR5 s73 s72 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR4 s74 s73 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR3 s75 s74 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR2 s76 s75 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88
XR1 top s76 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.88 $ 11.7 kohm units, 10 uA at 9.0 V
* compensation
* Each section has a capacitance in inverse ratio to its resistance, built from one unit cell so that the ratio holds over the MIM corners.
* The top section gets a 132 fF trim above the exact ratio. It makes up for the tap load on the 18-unit tap and for the charge that the poly's own capacitance to substrate draws from it after closing.
* The tap load (amplifier and comparator inputs, wire) is counted at both taps, and a dummy of the same size hangs on the tap that is not selected.
XCT set5 top sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.48 pF unit cell, bottom plate on the driven top node
XCTT set5 top sky130_fd_pr__cap_mim_m3_1 w=8.12 l=8.12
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
XCD dummy vss sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 $ 350 fF, the tap load, bottom plate on vss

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
