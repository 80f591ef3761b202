.subckt plain_capacitor A VGND VPWR X
c1 A VGND 5f
r1 X VGND 1k
.ends
