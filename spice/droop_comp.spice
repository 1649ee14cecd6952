* droop_comp: comparator against 0.975 vref

.subckt droop_comp vref fb boost en ibias vdd vss

* threshold, 1 unit over 39 units of 100 kohm
XRT vref thr vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7 $ 100 kohm units, 0.3 uA from vref
XR1 thr r1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR4 r3 r4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR5 r4 r5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR6 r5 r6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR7 r6 r7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR8 r7 r8 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR9 r8 r9 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR10 r9 r10 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR11 r10 r11 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR12 r11 r12 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR13 r12 r13 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR14 r13 r14 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR15 r14 r15 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR16 r15 r16 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR17 r16 r17 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR18 r17 r18 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR19 r18 r19 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR20 r19 r20 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR21 r20 r21 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR22 r21 r22 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR23 r22 r23 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR24 r23 r24 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR25 r24 r25 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR26 r25 r26 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR27 r26 r27 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR28 r27 r28 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR29 r28 r29 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR30 r29 r30 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR31 r30 r31 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR32 r31 r32 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR33 r32 r33 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR34 r33 r34 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR35 r34 r35 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR36 r35 r36 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR37 r36 r37 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR38 r37 r38 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XR39 r38 foot vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
XRS foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 kohm on, 0.003% of the lower leg

* bias
XTA tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTB tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSK second ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first stage, first falls when fb falls below thr
XM1 left fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.7 mV offset sigma for the pair
XM2 right thr tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* core cascodes keep the large drains of the pair off the fast nodes
XCL diode vdd left vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR first vdd right vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 first diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage
XM5 second first vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* parked in the no-boost state
* With first parked high the pair has no path to vss whatever fb does, and the wake settles without a false boost.
XEN1N en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN1P en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPF first en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS second en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer, boost = en and second
XB1N low second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P low second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N high low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P high low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1A nand high stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1B stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1C nand high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1D nand en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB3N boost nand vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB3P boost nand vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends droop_comp
