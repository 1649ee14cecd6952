* two levels of our own subcircuits over kit MOS
.subckt inner a b vdd
XMN b a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMP b a vdd mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=1 as=1 pd=4 ps=4
cmid mid 0 1f
.ends
.subckt outer in out vdd
x1 in n1 vdd inner
x2 n1 out vdd inner $ the second copy
xinv n1 0 0 vdd vdd nb sky130_fd_sc_hd__inv_1
.ends
