* ----------------------------------------------------------------------------
* maj3_pullup_b.cdl  dcvs_maj3 with a pull-up on m1 gated by B alone
* ----------------------------------------------------------------------------
* With B low and C high the pull-up joins VPWR to VGND through the C branch
* under m1, and with A high through x_n as well, so the switch-level walk
* must fail this case at A=0 B=0 C=1 and A=1 B=0 C=1.
.SUBCKT dcvs_maj3_1 A A_N B B_N C C_N VGND VNB VPB VPWR Q Q_N
XT1 m1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XT2 VGND B m1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XT3 m1 A x_n VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XT4 x_n B m2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XT5 m2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XF1 m1_n C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XF2 VGND B_N m1_n VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XF3 m1_n A_N x VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XF4 x B_N m2_n VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XF5 m2_n C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XUT1 m1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.19
XUF1 u_f B_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.19
XUF2 m1_n C_N u_f VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.19
XL1 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XL2 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XNQ Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XPQ Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.19
XNQN Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XPQN Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.19
.ENDS
