* initial conditions at the operating point of vset and iload
* The loop holds the stage drop D = (4 VDDH - VOUT)/3 at every load, so each stage
* output starts a step of VDDH - D above its input. The compensation node starts at the
* VCO control that gives the load's clock rate at tt (loop bench).
.param drop={(4*vddh - vset)/3}
.param vcomp={vset > 7 ? (iload > 0.5m ? 0.91 : iload > 0 ? 0.76 : 0.63) : (iload > 0.5m ? 0.88 : iload > 0 ? 0.73 : 0.6)}
.ic v(vout)={vset} v(xdut.pump1)={2*vddh - drop} v(xdut.pump2)={3*vddh - 2*drop} v(xdut.xamp.comp)={vcomp}
* Each stage starts at its slot-0 charge: the main node of branch A has just risen a
* VDDH above its input, branch B's has given its packet, and both gates sit at the input.
* Segment A's plate floats in slot 0 after following its main node up, so it starts at VDDH
* and not where the operating point leaves a floating node.
.ic v(xdut.xstage1.pa)={vddh + vddh} v(xdut.xstage1.pb)={vddh + vddh - drop}
+ v(xdut.xstage2.pa)={2*vddh - drop + vddh} v(xdut.xstage2.pb)={2*vddh - drop + vddh - drop}
+ v(xdut.xstage3.pa)={3*vddh - 2*drop + vddh} v(xdut.xstage3.pb)={3*vddh - 2*drop + vddh - drop}
+ v(xdut.xstage1.na)={vddh} v(xdut.xstage1.nb)={vddh} v(xdut.xstage2.na)={2*vddh - drop}
+ v(xdut.xstage2.nb)={2*vddh - drop} v(xdut.xstage3.na)={3*vddh - 2*drop} v(xdut.xstage3.nb)={3*vddh - 2*drop}
+ v(xdut.xstage1.plate_a2)={vddh} v(xdut.xstage2.plate_a2)={vddh} v(xdut.xstage3.plate_a2)={vddh}
