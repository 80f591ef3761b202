* Inverters: spare_rail with a supply port VSPARE that reaches no device, two_pullups pulled up from two ports, two_spares with two ports that reach no device
.subckt spare_rail A VGND VNB VPB VPWR VSPARE Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt two_pullups A KAPWR VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt two_spares A VGND VNB VPB VPWR VSPARE VSPARE2 Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
