* error_amp: five-transistor OTA with series R-C compensation

.subckt error_amp vref fb out ibias en vdd vss

* bias
XBD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same device as every ibias mirror
XTA tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTB tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair and mirror load
XM1 diode vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near weak inversion, tail stays near 0.2 V at slow_cold
XM2 out fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3 diode diode supply vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 out diode supply vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* compensation
XRZ out zero vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.7 $ 40 kohm, one divider unit
XCC zero vss sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3 $ 30 pF at 2 fF/um2, bottom plate on vss

* output held low while disabled
* The load's supply is switched off with it. Otherwise the pull-down would draw the load current through the input pair whenever fb is high.
XEN1N en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN1P en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD out en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHD supply en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 mV at 10 uA

.ends error_amp
