* ----------------------------------------------------------------------------
* dcvs_maj3_4.cdl  dual-rail majority of three, drive 4
* ----------------------------------------------------------------------------
.SUBCKT dcvs_maj3_4 A A_N B B_N C C_N VGND VNB VPB VPWR Q Q_N
* tree T: Q = AB + AC + BC pulls x_n low, two copies
XT1 x_n A m1a VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT2 m1a B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT3 m1a C VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT4 x_n B m2a VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT5 m2a C VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT6 x_n A m1b VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT7 m1b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT8 m1b C VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT9 x_n B m2b VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT10 m2b C VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* tree F, two copies
XF1 x A_N m1_na VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF2 m1_na B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF3 m1_na C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF4 x B_N m2_na VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF5 m2_na C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF6 x A_N m1_nb VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF7 m1_nb B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF8 m1_nb C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF9 x B_N m2_nb VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
XF10 m2_nb C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
* cross-coupled loads, two fingers each
XL1 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XL2 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XL3 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
XL4 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.78 l=0.15
* output inverters, 5 nfet and 3 pfet fingers each
XNQ1 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ2 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ3 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ4 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ5 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQ1 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.17
XPQ2 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.17
XPQ3 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.17
XNQN1 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN2 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN3 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN4 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN5 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQN1 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.17
XPQN2 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.17
XPQN3 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.17
.ENDS
