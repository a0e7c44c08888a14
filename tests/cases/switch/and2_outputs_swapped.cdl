* ----------------------------------------------------------------------------
* and2_outputs_swapped.cdl  dcvs_and2 with its output inverters exchanged
* ----------------------------------------------------------------------------
.SUBCKT dcvs_and2_1 A A_N B B_N VGND VNB VPB VPWR Q Q_N
XT1 x_n A m VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XF1 x A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XF2 x B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XL1 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
XL2 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
XNQ Q x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQ Q x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNQN Q_N x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQN Q_N x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
