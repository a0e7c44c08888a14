* ----------------------------------------------------------------------------
* and2_no_load.cdl  dcvs_and2 without its cross-coupled loads
* ----------------------------------------------------------------------------
* Nothing pulls x or x_n up, so the output inverters' gates stay undecided
* whenever a tree is off.
.SUBCKT dcvs_and2_1 A A_N B B_N VGND VNB VPB VPWR Q Q_N
XT1 x_n A m VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XF1 x A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XF2 x B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNQ Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQ Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNQN Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQN Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
