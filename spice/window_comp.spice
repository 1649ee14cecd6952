* window_comp: boost and stop comparators on the feedback tap, thresholds from a string on vref

.subckt window_comp vref vreg fb boost stop wake en ibias vdd vss

* reference string
* The regulation point vreg is taken at 75/77 of vref, because a string on vref cannot reach a stop threshold 2% above
* vref itself. The divider has 77 units to keep the 9.0 and 5.0 V settings. The fine sections are 2, 6, 8 and 3 cells
* of 0.242% of vreg each (boost -1.45%, stop +1.94%), every section as long as its cells in series with their heads.
* The fine and coarse parts differ in width, but an error in their ratio moves a threshold by only 1.5% of that error.
XRC base foot vss sky130_fd_pr__res_xhigh_po w=0.69 l=241.98 $ 763 kohm, 1.5 uA from vref in all
XRF1 low base vss sky130_fd_pr__res_xhigh_po w=2.85 l=5.21 $ 2 cells of 1.89 kohm
XRF2 vreg low vss sky130_fd_pr__res_xhigh_po w=2.85 l=15.75 $ 6 cells
XRF3 high vreg vss sky130_fd_pr__res_xhigh_po w=2.85 l=21.02 $ 8 cells
XRF4 vref high vss sky130_fd_pr__res_xhigh_po w=2.85 l=7.84 $ 3 cells
XRS foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the string while disabled, 0.3% of the lower leg

* tap filters
* 1 pF on each threshold holds it against the tail's swing through the input pair's gate, and the string still settles
* it in 30 ns when it switches on.
XCLOW low vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCVREG vreg vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCHIGH high vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* comparators
* Nothing is parked while disabled: with ibias off every branch carries no current, and wake holds both outputs low.
* The second stage is a differential pair, so each trip point is the first stage's balance at every corner.

* boost, asserted while fb is below low
XBT btail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two copies, 10 uA
XBTB btail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN bdn fb btail vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 1.0 mV offset sigma for the pair
XBP bdp low btail vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
XBCN bmn vref bdn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the pair's drain capacitance off the load
XBCP bmp vref bdp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN vdd bmn vss sky130_fd_pr__res_xhigh_po w=0.69 l=44.4 $ 140 kohm, gain 15, matched far better than a pmos load
XRBP vdd bmp vss sky130_fd_pr__res_xhigh_po w=0.69 l=44.4
XBT1 btail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XBSN bmirror bmn btail2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XBSP bout bmp btail2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XBMD bmirror bmirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBMO bout bmirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBAN bnand bout band vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBAW band wake vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBAP bnand bout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBAQ bnand wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBON boost bnand vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBOP boost bnand vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* stop, asserted while fb is above high
XST stail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSTB stail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN sdn high stail vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
XSP sdp fb stail vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
XSCN smn vref sdn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCP smp vref sdp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSN vdd smn vss sky130_fd_pr__res_xhigh_po w=0.69 l=44.4
XRSP vdd smp vss sky130_fd_pr__res_xhigh_po w=0.69 l=44.4
XST1 stail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSSN smirror smn stail2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSSP sout smp stail2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XSMD smirror smirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSMO sout smirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAN snand sout sand vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSAW sand wake vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSAP snand sout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSAQ snand wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSON stop snand vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSOP stop snand vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends window_comp
