* The devices of two_rails.spice in reverse order.
.subckt two_rails A B VGND VNB VPB VPWR Y
X10 a_27_47# a_560_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X9 a_560_47# A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X8 Y A a_560_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 a_390_47# B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y B a_390_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 a_210_47# a_27_47# Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y a_27_47# a_210_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X0 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
