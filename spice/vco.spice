* vco: current-starved ring oscillator with wake delay

.subckt vco vctl boost en ibias clk vdd vss rwl=30 cww=16 rdl=30 wpd=1 wnd=1 wsp=1.5 wsn=1.5 kcl=2 wwn=0.42 wwp=0.84 lsw=0.15 wof=1 rol=20 lpm=0.25 wofd=2 wrof=0.69 wsn45=0.42 ls6=0.15 wcm=2 cnw=2 cnm=0

* enable buffers
XEN1N en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN1P en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN2N en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2P en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wake delay
XRW en_d rc vss sky130_fd_pr__res_xhigh_po w=0.35 l={rwl}
XCW rc vss sky130_fd_pr__cap_mim_m3_1 w={cww} l={cww}
XMDIS rc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* schmitt inverter
XS1 s1 rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2 s_b rc s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3 vss s_b s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 s_b rc t1 vss sky130_fd_pr__nfet_01v8 w={wsn45} l=0.15 ad={0.29*wsn45} as={0.29*wsn45} pd={2*wsn45+0.58} ps={2*wsn45+0.58}
XS5 t1 rc vss vss sky130_fd_pr__nfet_01v8 w={wsn45} l=0.15 ad={0.29*wsn45} as={0.29*wsn45} pd={2*wsn45+0.58} ps={2*wsn45+0.58}
XS6 vdd s_b t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l={ls6} ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wake = en and not s_b
XW1P w1 s_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW2P wake en_b w1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW1N wake s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW2N wake en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW3N wake_b wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW3P wake_b wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* control current
XMIN x vctl r1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD r1 c vss sky130_fd_pr__res_xhigh_po w=0.69 l={rdl}
XMBST x boost c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL c ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={kcl}
XMPD x x vdd vdd sky130_fd_pr__pfet_01v8 w={wpd} l={lpm} ad={0.29*wpd} as={0.29*wpd} pd={2*wpd+0.58} ps={2*wpd+0.58}

* dead-zone offset
XMOFN poff ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFD poff poff vdd vdd sky130_fd_pr__pfet_01v8 w=1 l={lpm} ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOF x poff vdd vdd sky130_fd_pr__pfet_01v8 w={wof} l={lpm} ad={0.29*wof} as={0.29*wof} pd={2*wof+0.58} ps={2*wof+0.58}

* clamp trim
XMCD pc pc vdd vdd sky130_fd_pr__pfet_01v8 w={wofd} l={lpm} ad={0.29*wofd} as={0.29*wofd} pd={2*wofd+0.58} ps={2*wofd+0.58}
XMCN pc pc o1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XROF o1 o2 vss sky130_fd_pr__res_xhigh_po w={wrof} l={rol}
XMCE o2 en_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCM c pc vdd vdd sky130_fd_pr__pfet_01v8 w={wcm} l={lpm} ad={0.29*wcm} as={0.29*wcm} pd={2*wcm+0.58} ps={2*wcm+0.58}

* nmos bias
XMPN nb x vdd vdd sky130_fd_pr__pfet_01v8 w={wpd} l={lpm} ad={0.29*wpd} as={0.29*wpd} pd={2*wpd+0.58} ps={2*wpd+0.58}
XMND nb nb vss vss sky130_fd_pr__nfet_01v8 w={wnd} l=0.5 ad={0.29*wnd} as={0.29*wnd} pd={2*wnd+0.58} ps={2*wnd+0.58}

* power down
XPD1 x en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 poff en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD4 pc en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 nb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring stage 1, starved nand with wake
XR1SP p1 x vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lpm} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XR1P n1 n5 p1 vdd sky130_fd_pr__pfet_01v8 w={wwp} l={lsw} ad={0.29*wwp} as={0.29*wwp} pd={2*wwp+0.58} ps={2*wwp+0.58}
XR1W n1 wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1N n1 n5 m1 vss sky130_fd_pr__nfet_01v8 w={wwn} l={lsw} ad={0.29*wwn} as={0.29*wwn} pd={2*wwn+0.58} ps={2*wwn+0.58}
XR1NW m1 wake q1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1SN q1 nb vss vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.5 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}

* ring stage 2
XR2SP p2 x vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lpm} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XR2P n2 n1 p2 vdd sky130_fd_pr__pfet_01v8 w={wwp} l={lsw} ad={0.29*wwp} as={0.29*wwp} pd={2*wwp+0.58} ps={2*wwp+0.58}
XR2N n2 n1 q2 vss sky130_fd_pr__nfet_01v8 w={wwn} l={lsw} ad={0.29*wwn} as={0.29*wwn} pd={2*wwn+0.58} ps={2*wwn+0.58}
XR2SN q2 nb vss vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.5 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XR2K n2 wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring stage 3
XR3SP p3 x vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lpm} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XR3P n3 n2 p3 vdd sky130_fd_pr__pfet_01v8 w={wwp} l={lsw} ad={0.29*wwp} as={0.29*wwp} pd={2*wwp+0.58} ps={2*wwp+0.58}
XR3N n3 n2 q3 vss sky130_fd_pr__nfet_01v8 w={wwn} l={lsw} ad={0.29*wwn} as={0.29*wwn} pd={2*wwn+0.58} ps={2*wwn+0.58}
XR3SN q3 nb vss vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.5 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XR3K n3 wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring stage 4
XR4SP p4 x vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lpm} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XR4P n4 n3 p4 vdd sky130_fd_pr__pfet_01v8 w={wwp} l={lsw} ad={0.29*wwp} as={0.29*wwp} pd={2*wwp+0.58} ps={2*wwp+0.58}
XR4N n4 n3 q4 vss sky130_fd_pr__nfet_01v8 w={wwn} l={lsw} ad={0.29*wwn} as={0.29*wwn} pd={2*wwn+0.58} ps={2*wwn+0.58}
XR4SN q4 nb vss vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.5 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XR4K n4 wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring stage 5
XR5SP p5 x vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lpm} ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
XR5P n5 n4 p5 vdd sky130_fd_pr__pfet_01v8 w={wwp} l={lsw} ad={0.29*wwp} as={0.29*wwp} pd={2*wwp+0.58} ps={2*wwp+0.58}
XR5N n5 n4 q5 vss sky130_fd_pr__nfet_01v8 w={wwn} l={lsw} ad={0.29*wwn} as={0.29*wwn} pd={2*wwn+0.58} ps={2*wwn+0.58}
XR5SN q5 nb vss vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.5 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XR5K n5 wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring load capacitors
XCN1 n1 vss sky130_fd_pr__cap_mim_m3_1 w={cnw} l={cnw} m={cnm}
XCN2 n2 vss sky130_fd_pr__cap_mim_m3_1 w={cnw} l={cnw} m={cnm}
XCN3 n3 vss sky130_fd_pr__cap_mim_m3_1 w={cnw} l={cnw} m={cnm}
XCN4 n4 vss sky130_fd_pr__cap_mim_m3_1 w={cnw} l={cnw} m={cnm}
XCN5 n5 vss sky130_fd_pr__cap_mim_m3_1 w={cnw} l={cnw} m={cnm}

* clock buffer
XB1N ck_b n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P ck_b n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N clk ck_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2P clk ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CWIRE clk vss 20f

.ends vco
