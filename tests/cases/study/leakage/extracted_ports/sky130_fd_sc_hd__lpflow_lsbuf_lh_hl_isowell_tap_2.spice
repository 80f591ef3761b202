* sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2, extracted by Magic
.subckt sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 A VGND VPB VPWR VPWRIN X
X0 a_1032_911 a_620_911 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2133 pd=2.12 as=0.12048 ps=1.095 w=0.79 l=0.15
.ends sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
