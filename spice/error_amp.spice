* error_amp: five-transistor OTA, range-switched series compensation, steering

.subckt error_amp vref fb out boost rangeq ibias en vdd vss

* bias
XBD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same device as every ibias mirror

* tail, a tenth of IBIAS from a stack of ten diode copies
XT1 tail ibias t1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 t1 ibias t2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3 t2 ibias t3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT4 t3 ibias t4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT5 t4 ibias t5 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT6 t5 ibias t6 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT7 t6 ibias t7 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT8 t7 ibias t8 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT9 t8 ibias t9 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT10 t9 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair and mirror load
* The pair runs in moderate inversion at W/L = 0.125, so its Vgs keeps the tail
* low enough for a 0.4 V output at slow_cold, and its gm of about 2 uS lets a
* 40 pF capacitor hold the zero below the lightest crossover.
XM1 diode vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 out fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 diode diode supply vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so the mirror pole stays above 30 MHz
XM4 out diode supply vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation
XRZ5 out mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=19.8 $ 144 kohm, the 5.0 V zero
XRZ9 mid comp vss sky130_fd_pr__res_xhigh_po w=0.35 l=37.8 $ 275 kohm more at 9.0 V, where the loop gain is 2.9 times lower
XRSN mid rangeq_b comp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSP mid rangeq comp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC comp vss sky130_fd_pr__cap_mim_m3_1 w=141.4 l=141.4 $ 40 pF, bottom plate on vss
XRI1N rangeq_b rangeq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRI1P rangeq_b rangeq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output held low while disabled
* The load's supply is switched off with it. Otherwise the pull-down would draw the load current through the input pair whenever fb is high.
XEN1N en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN1P en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD out en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHD supply en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering
* While boost is high the boost side measures the VCO's control current at the
* compensation node on a replica of its control device and steers with 20 to 80 times
* its difference from a reference, so the node slews far from the target and settles
* onto it near the 1 mA rate of the latched range. Stop only halts the VCO. A stop that
* steered down to the release target turned every wake overshoot into a microsecond of
* boost-stop relaxation at 1 mA, while the integrator alone brings the node down after a
* release at about 1 V/us.
XSB1N boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1P boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* boost side
XUEN uvdd boost_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUPD ur ur uvdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUPC uy ur uvdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR9 ur comp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same device as the VCO's control
XUR5 ur comp ur5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUR5S ur5 rangeq_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUREF uy ibias uref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IBIAS
XURS uref boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUYD uy uy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes IBIAS less the replica
XUYR uy boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUOUT comp uy vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 80 times, 400 uA far from the target

.ends error_amp
