* Hand-written cells with one fault each

.subckt no_model A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB w=1 l=0.15
.ends

.subckt bad_param A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l
.ends

.subckt resistor A VGND VNB VPB VPWR Y
X0 Y VPWR sky130_fd_pr__res_generic_po w=0.48 l=0.045
.ends

.subckt stray_card A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.param size=1
.ends

.subckt twice A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt open_block A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.subckt after_open A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt after_open A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt clean A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt double_width A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 w=2
.ends

.subckt with_param A VGND VNB VPB VPWR Y size=1
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
