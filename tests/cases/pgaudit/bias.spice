* Wells of always-on inverters: kapwr_inverter drawn as the kit's clkinvkapwr_1 (KAPWR pfet in VPB), kapwr_tied with its pfet bulk on KAPWR itself, shared_well a buffer with a VPWR and a KAPWR pfet in one well VPB (shared_well_reversed the same devices in reverse order, drain and source swapped), internal_well with a pfet bulk on an internal net
.subckt kapwr_inverter A KAPWR VGND VNB VPB VPWR Y
X0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt kapwr_tied A KAPWR VGND VNB VPWR Y
X0 Y A KAPWR KAPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt shared_well A KAPWR VGND VNB VPB VPWR Y
X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y mid KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X3 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt shared_well_reversed A KAPWR VGND VNB VPB VPWR Y
X3 VGND mid Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 KAPWR mid Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X1 VGND A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X0 VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
.subckt internal_well A KAPWR VGND VNB VPB VPWR Y
X0 Y A KAPWR well sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
