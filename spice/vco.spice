* vco: current-starved ring oscillator with wake delay

.subckt vco vctl boost en ibias clk vdd vss

* enable buffers
XEN1N en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN1P en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN2N en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2P en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wake delay
XRW en_d rc vss sky130_fd_pr__res_xhigh_po w=0.35 l=44  $ 320 kohm, with XCW about 160 ns at tt
XCW rc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.52 pF, bottom plate on vss
XMDIS rc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties XCW within a few ns

* schmitt inverter
XS1 s1 rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2 s_b rc s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3 vss s_b s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 s_b rc t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ rising threshold near 0.6 VDD
XS5 t1 rc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6 vdd s_b t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wake = en and not s_b
XW1P w1 s_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW2P wake en_b w1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW1N wake s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW2N wake en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW3N wake_b wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW3P wake_b wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* control current
XMIN x vctl r1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD r1 c vss sky130_fd_pr__res_xhigh_po w=0.69 l=11  $ 35 kohm, sets Kvco and still reaches the clamp at slow_cold
* A hard boost edge charges node c from X in a few hundred ps and the ring runs
* up to 45% fast for a few periods at fast_hot. The RC spreads it over about 5 ns,
* so the shortest slot after a boost step is 1.48 ns there.
XRBS boost bst_g vss sky130_fd_pr__res_xhigh_po w=0.35 l=28  $ 205 kohm
XCBS bst_g vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2  $ 22 fF, bottom plate on vss
XMBST x bst_g c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL1 c ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two copies of the IBIAS diode, 10 uA clamp
XMCL2 c ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD x x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=0.25 mirrors within 10% over Vsd, l=0.15 does not

* Top-rate trim and dead zone. This branch takes (VDD - Vsg - Vgs)/R from the
* clamp, 0.5 uA at slow_cold and 2 uA at fast_hot, so the top rate stays within
* 500 to 610 MHz, and the ring stops below vctl = 0.6 V at every corner.
XMOFD poff poff vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFN poff poff o1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XROF o1 o2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=65  $ 480 kohm
XMOFE o2 en_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOF x poff vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four times the branch current

* nmos bias
XMPN nb x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power down
XPD1 x en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 poff en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 nb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The pull-down starving current is 0.9 of the pull-up. Near balance each stage
* trips close to mid-supply instead of at a threshold voltage, and the top rate
* spreads 1.15x over corners; with a ratio of 0.67 or 1.5 it spreads 1.5x.

* ring stage 1, nand with wake
XR1SP p1 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.25 ad=0.8265 as=0.8265 pd=6.28 ps=6.28  $ 1.4x XMPD, 13 uA at the top
XR1P n1 n5 p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1W n1 wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1N n1 n5 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1NW m1 wake q1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1SN q1 nb vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.5 ad=0.7453 as=0.7453 pd=5.72 ps=5.72  $ 1.29x XMND

* ring stage 2
XR2SP p2 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.25 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
XR2P n2 n1 p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2N n2 n1 q2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2SN q2 nb vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.5 ad=0.7453 as=0.7453 pd=5.72 ps=5.72
XR2K n2 wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring stage 3
XR3SP p3 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.25 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
XR3P n3 n2 p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR3N n3 n2 q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3SN q3 nb vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.5 ad=0.7453 as=0.7453 pd=5.72 ps=5.72
XR3K n3 wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring stage 4
XR4SP p4 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.25 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
XR4P n4 n3 p4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR4N n4 n3 q4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4SN q4 nb vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.5 ad=0.7453 as=0.7453 pd=5.72 ps=5.72
XR4K n4 wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring stage 5
XR5SP p5 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.25 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
XR5P n5 n4 p5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR5N n5 n4 q5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5SN q5 nb vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.5 ad=0.7453 as=0.7453 pd=5.72 ps=5.72
XR5K n5 wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock buffer
XB1N ck_b n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P ck_b n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N clk ck_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2P clk ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cwire_clk clk vss 20f  $ estimated wire to the sequencer input

.ends vco
