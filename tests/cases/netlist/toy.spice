* Hand-written cells for the netlist tests

.subckt toy A EN VGND VNB VPB VPWR VLOW Y Z
* n1 is driven from the VLOW rail and only gates the stage below
X0 n1 A VLOW VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VGND A n1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 Y n1 n2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 n2 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1 l=0.15
X4 VGND n1 Y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
* transmission gate from Y to Z
X5 Z EN Y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 Y A Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt spare_rail A VGND VNB VPB VPWR
+ KAPWR X
X0 X A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
