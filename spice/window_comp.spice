* window_comp: boost and stop comparators on the feedback tap, thresholds from a string on vref

.subckt window_comp vref vreg fb boost stop wake en ibias vdd vss

* reference string
* The regulation point vreg is taken at 75/77 of vref, because a string on vref cannot reach a stop threshold 2% above
* vref itself. The divider has 77 units to keep the 9.0 and 5.0 V settings. Each fine cell is 0.242% of vreg, so a
* threshold moves in those steps with its tap: boost on tap 2 (-1.45%), vreg on tap 8, stop on tap 16 (+1.94%).
* The fine and coarse cells differ in size, but an error in their ratio moves a threshold by only 1.5% of that error.
XRB1 b1 foot vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1 $ 38 kohm, 1.5 uA from vref in all
XRB2 b2 b1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB3 b3 b2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB4 b4 b3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB5 b5 b4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB6 b6 b5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB7 b7 b6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB8 b8 b7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB9 b9 b8 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB10 b10 b9 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB11 b11 b10 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB12 b12 b11 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB13 b13 b12 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB14 b14 b13 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB15 b15 b14 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB16 b16 b15 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB17 b17 b16 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB18 b18 b17 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB19 b19 b18 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRB20 base b19 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.1
XRF1 f1 base vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57 $ 1.89 kohm
XRF2 low f1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF3 f3 low vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF4 f4 f3 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF5 f5 f4 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF6 f6 f5 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF7 f7 f6 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF8 vreg f7 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF9 f9 vreg vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF10 f10 f9 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF11 f11 f10 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF12 f12 f11 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF13 f13 f12 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF14 f14 f13 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF15 f15 f14 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF16 high f15 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF17 f17 high vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF18 f18 f17 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
XRF19 vref f18 vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.57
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
XBT btail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN bdn fb btail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 1.2 mV offset sigma for the pair
XBP bdp low btail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XBCN bmn vref bdn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the pair's drain capacitance off the load
XBCP bmp vref bdp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN vdd bmn vss sky130_fd_pr__res_xhigh_po w=0.35 l=38.0 $ 280 kohm, gain 15, matched far better than a pmos load
XRBP vdd bmp vss sky130_fd_pr__res_xhigh_po w=0.35 l=38.0
XBT1 btail2 ibias bt0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two stacked mirror units, about 2.5 uA
XBT0 bt0 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
XSN sdn high stail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XSP sdp fb stail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XSCN smn vref sdn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCP smp vref sdp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSN vdd smn vss sky130_fd_pr__res_xhigh_po w=0.35 l=38.0
XRSP vdd smp vss sky130_fd_pr__res_xhigh_po w=0.35 l=38.0
XST1 stail2 ibias st0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XST0 st0 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
