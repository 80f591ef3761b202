.subckt ideal_switches A VGND VPWR X
* X to VPWR while A is high, X to VGND while A is low
s1 VPWR X A VGND switch
s2 X VGND VPWR A switch
.model switch sw vt=0.9 vh=0 ron=100 roff=1e12
.ends
