* Ideal switches in place of the buffer. X is tied to VPWR while A is high and to VGND
* while A is low, and the inner node Y the other way round, so that VPWR charges the load
* on the rise of A and the inner 3 fF on the fall. Each pair of switches is open while A is
* between 0.6 V and 1.2 V, so no current flows from VPWR to VGND through them.
.model fast sw vt=1.2 vh=0 ron=100 roff=1e12
.model slow sw vt=1.2 vh=0 ron=2000 roff=1e12

.subckt switches A SLEEP VGND VNB VPB VPWR X
sxup VPWR X A VGND fast
sxdown X VGND VPWR A fast
syup VPWR Y VPWR A fast
sydown Y VGND A VGND fast
cy Y VGND 3f
.ends

* Slow pull-up: X settles after the rise of A with a time constant of 2 kohm times the load.
.subckt slow_rise A SLEEP VGND VNB VPB VPWR X
sxup VPWR X A VGND slow
sxdown X VGND VPWR A fast
.ends

* Slow pull-down: X settles after the fall of A with a time constant of 2 kohm times the load.
.subckt slow_fall A SLEEP VGND VNB VPB VPWR X
sxup VPWR X A VGND fast
sxdown X VGND VPWR A slow
.ends

* X follows A through a controlled source that ends 0.99 % or 1.01 % of VPWR over VPWR
* while A is high, or under VGND once A is low.
.subckt over_inside A SLEEP VGND VNB VPB VPWR X
bx X VGND v=1.0099*v(A,VGND)
.ends

.subckt over_past A SLEEP VGND VNB VPB VPWR X
bx X VGND v=1.0101*v(A,VGND)
.ends

.subckt under_inside A SLEEP VGND VNB VPB VPWR X
bx X VGND v=1.0099*v(A,VGND)-0.0099*v(VPWR,VGND)
.ends

.subckt under_past A SLEEP VGND VNB VPB VPWR X
bx X VGND v=1.0101*v(A,VGND)-0.0101*v(VPWR,VGND)
.ends
