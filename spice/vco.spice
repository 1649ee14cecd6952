* vco: current-starved ring with an exponential control law, wake delay and clean stop

.subckt vco vctl boost stop rangeq en ibias clk wake vdd vss

* enable buffers
XEN1N en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN1P en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN2N en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2P en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wake delay
XRW en_d rc vss sky130_fd_pr__res_xhigh_po w=0.35 l=44  $ 320 kohm, with XCW about 300 ns at tt
XCW rc vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6  $ 1.02 pF; the regulation point and tap settle within 0.1% by then
XMDIS rc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties XCW within a few ns

* schmitt inverter
XS1 s1 rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2 s_b rc s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3 vss s_b s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 s_b rc t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ rising threshold near 0.6 VDD
XS5 t1 rc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6 vdd s_b t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready = en and not s_b
XW1P w1 s_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW2P ready en_b w1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW1N ready s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW2N ready en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW3N ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW3P ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wake output
XWON wake ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWOP wake ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* control current
* The thick-oxide device stays in weak inversion over the working range, a
* decade of current per 110 to 155 mV, and sits high enough above the
* amplifier's lowest output at fast_hot.
XMIN x vctl c vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A hard boost edge charges node c from X in a few hundred ps and the ring runs
* up to 45% fast for a few periods at fast_hot. The RC spreads it over about 10 ns.
XRBS boost bst_g vss sky130_fd_pr__res_xhigh_po w=0.35 l=56  $ 410 kohm
XCBS bst_g vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2  $ 22 fF, bottom plate on vss
* The fall is not spread. Each nanosecond at the top after boost's release put another
* 0.1% on VOUT at the end of a start-up.
XBIN boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIP boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBDIS bst_g boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Boost takes the ring to its top rate only in the 9.0 V range. At 5.0 V each packet is
* about 3% of the output, and a burst at the top rate put four of them past the stop
* threshold before the comparator could halt it, so there boost steers and adds the kick.
XMBST x bst_g bst_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBSR bst_s rangeq c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5.0 V kick
* For the first 90 to 170 ns of boost at 5.0 V the ring's mirror also sinks one IBIAS,
* about twice the 1 mA control current, so a step from light load finds the ring fast at
* once while the steering raises the node from the light-load control a decade below.
* It ends before a start-up's boost does; a kick held through boost overshot.
XKRN rangeq_b rangeq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKRP rangeq_b rangeq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRK boost kd vss sky130_fd_pr__res_xhigh_po w=0.35 l=110  $ 800 kohm
XCK kd vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ 89 fF
XKDN kd_b kd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKDP kd_b kd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1 x ibias k1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same device as the IBIAS diode
XMK2 k1 boost k2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3 k2 rangeq_b k3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4 k3 kd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL1 c ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two copies of the IBIAS diode, 10 uA clamp
XMCL2 c ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD x x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=0.25 mirrors within 10% over Vsd, l=0.15 does not

* nmos bias
XMPN nb x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power down
XPD1 x en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 nb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stop latch
* halt sets only while n5 is well low, where the ring's next move is n1 staying
* high anyway, so the ring parks in its wake state with no short pulse. It
* clears at once, which only lengthens the current phase.
XLS1P n5low n5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, threshold near 0.5 V
XLS1N n5low n5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLH1P halt_b stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLH2P h1 n5low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLH3P halt_b halt h1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLH1N halt_b stop h2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLH2N h2 n5low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLH3N h2 halt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLI1N halt halt_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLI1P halt halt_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The pull-down starving current is 0.9 of the pull-up. Near balance each stage
* trips close to mid-supply instead of at a threshold voltage, and the top rate
* spreads 1.15x over corners; with a ratio of 0.67 or 1.5 it spreads 1.5x.

* ring stage 1, nand with ready and halt_b
XR1SP p1 x vdd vdd sky130_fd_pr__pfet_01v8 w=3.42 l=0.25 ad=0.9918 as=0.9918 pd=7.42 ps=7.42  $ 1.7x XMPD, 17 uA at the top for 480 MHz at slow_cold
XR1P n1 n5 p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1W n1 ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1H n1 halt_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1N n1 n5 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1NW m1 ready m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1NH m2 halt_b q1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1SN q1 nb vss vss sky130_fd_pr__nfet_01v8 w=3.08 l=0.5 ad=0.8932 as=0.8932 pd=6.74 ps=6.74  $ 1.54x XMND
* The stack below ready is held at VDD while parked. Left low, it shared charge with n1
* when ready rose and put n1 near mid-supply before the ring had current, and at
* fast_hot the ring then sat at its metastable point with every node near 0.92 V.
XR1PC m2 ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring stage 2
XR2SP p2 x vdd vdd sky130_fd_pr__pfet_01v8 w=3.42 l=0.25 ad=0.9918 as=0.9918 pd=7.42 ps=7.42
XR2P n2 n1 p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2N n2 n1 q2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2SN q2 nb vss vss sky130_fd_pr__nfet_01v8 w=3.08 l=0.5 ad=0.8932 as=0.8932 pd=6.74 ps=6.74
XR2K n2 ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring stage 3
XR3SP p3 x vdd vdd sky130_fd_pr__pfet_01v8 w=3.42 l=0.25 ad=0.9918 as=0.9918 pd=7.42 ps=7.42
XR3P n3 n2 p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR3N n3 n2 q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3SN q3 nb vss vss sky130_fd_pr__nfet_01v8 w=3.08 l=0.5 ad=0.8932 as=0.8932 pd=6.74 ps=6.74
XR3K n3 ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring stage 4
XR4SP p4 x vdd vdd sky130_fd_pr__pfet_01v8 w=3.42 l=0.25 ad=0.9918 as=0.9918 pd=7.42 ps=7.42
XR4P n4 n3 p4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR4N n4 n3 q4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4SN q4 nb vss vss sky130_fd_pr__nfet_01v8 w=3.08 l=0.5 ad=0.8932 as=0.8932 pd=6.74 ps=6.74
XR4K n4 ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring stage 5
XR5SP p5 x vdd vdd sky130_fd_pr__pfet_01v8 w=3.42 l=0.25 ad=0.9918 as=0.9918 pd=7.42 ps=7.42
XR5P n5 n4 p5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR5N n5 n4 q5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5SN q5 nb vss vss sky130_fd_pr__nfet_01v8 w=3.08 l=0.5 ad=0.8932 as=0.8932 pd=6.74 ps=6.74
XR5K n5 ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock buffer
XB1N ck_b n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P ck_b n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N clk ck_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2P clk ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cwire_clk clk vss 20f  $ estimated wire to the sequencer input

.ends vco
