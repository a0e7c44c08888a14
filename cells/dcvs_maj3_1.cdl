* ----------------------------------------------------------------------------
* dcvs_maj3_1.cdl  dual-rail majority of three, drive 1
* ----------------------------------------------------------------------------
.SUBCKT dcvs_maj3_1 A A_N B B_N C C_N VGND VNB VPB VPWR Q Q_N
* tree T: Q = AB + AC + BC pulls x_n low
XT1 x_n A m1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT2 m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT3 m1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT4 x_n B m2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT5 m2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* tree F
XF1 x A_N m1_n VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF2 m1_n B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF3 m1_n C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF4 x B_N m2_n VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF5 m2_n C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
* cross-coupled loads
XL1 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XL2 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
* output inverters
XNQ Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XPQ Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.48 l=0.17
XNQN Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XPQN Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.48 l=0.17
.ENDS
