* ----------------------------------------------------------------------------
* dcvs_and2_2.cdl  dual-rail AND2, drive 2
* ----------------------------------------------------------------------------
.SUBCKT dcvs_and2_2 A A_N B B_N VGND VNB VPB VPWR Q Q_N
* tree T: Q = A & B pulls x_n low, two stacks
XT1 x_n A m VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT3 x_n A m2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT4 m2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* tree F, two fingers a device
XF1 x A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XF2 x A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XF3 x B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XF4 x B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* cross-coupled loads
XL1 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XL2 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
* output inverters, 3 nfet and 1 pfet fingers each
XNQ1 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNQ2 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNQ3 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ1 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.95 l=0.17
XNQN1 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNQN2 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNQN3 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQN1 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.95 l=0.17
.ENDS
