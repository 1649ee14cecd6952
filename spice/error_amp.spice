* error_amp: five-transistor OTA, range-switched series compensation, integrator, steering

.subckt error_amp vref fb out boost stop rangeq ibias en vdd vss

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
XRZ9 mid comp vss sky130_fd_pr__res_xhigh_po w=0.35 l=66.4 $ 485 kohm more at 9.0 V, where the loop gain is 2.9 times lower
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
* onto it near the 1 mA rate of the latched range. Its mirror stays biased while EN is
* high and only its output is switched, because a mirror released from VDD at the boost
* edge took 50 ns to conduct and the short boost pulses after a step steered nothing.
XSB1N boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1P boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* boost side
XUEN uvdd en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUPD ur ur uvdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUPC uy ur uvdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR9 ur comp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same device as the VCO's control
XUR5 ur comp ur5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUR5S ur5 rangeq_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUREF uy ibias uref vss sky130_fd_pr__nfet_01v8 w=3.72 l=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02 $ 0.93 IBIAS, the target between the corners' 1 mA controls
XURS uref en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUYD uy uy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the reference less the replica
XUYR uy en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUOUT uo uy vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 80 times, 400 uA far from the target
XUSW comp boost_b uo vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ l=0.5, at l=0.15 it leaked 100 nA at fast_hot

* stop side
* Stop also sinks a copy of the VCO's control current, so a release or a high landing
* brings the node down in proportion to the time spent above the threshold, and the sink
* fades as the rate falls. At 5.0 V a packet trips stop at light load, so the copy there
* is a quarter of the 9.0 V one. The 9.0 V sink at 5.0 V left the node at 0.67 V after
* the light-load part and the 1 mA step that followed reached 5.9%.
XSS1 comp comp ss1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times the VCO's control
XSS2 ss1 stop ss2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS3 ss2 rangeq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS5 comp comp ss5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the VCO's control, at 5.0 V
XSS6 ss5 stop ss6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS7 ss6 rangeq_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator
* In the 9.0 V range a second pair senses the 485 kohm resistor and feeds the node 30 to
* 45 times the amplifier's own current at the 1 mA rate and about 6 times at 0.1 mA.
* Its tail is a replica of the VCO's control device, so the integrating rate follows the
* stage clock: fast enough at 1 mA to pull a start-up's landing onto the corner's control
* within a microsecond, and slow at light load, where the crossover is low. Its outputs
* are cut while boost steers, so it does not wind up during a start-up. Its tail is not
* switched, since the pair's sources jumping at the boost edge pulled the VCO control
* 100 mV down through the gates.
XIB1 p1 mid it vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion at the 1 mA rate
XIB2 p2 comp it vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIP1 p1 p1 supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, headroom for the pair at 1.1 V
XIP1O io p1 supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIP2 p2 p2 supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIP2O n2 p2 supply vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIN2 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN2O in n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIOP comp boost io vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XION comp boost_b in vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS1 it rangeq it2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIL it2 ibias it3 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA at most
XIT it3 comp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three times the VCO's control

.ends error_amp
