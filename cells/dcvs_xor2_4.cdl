* ----------------------------------------------------------------------------
* dcvs_xor2_4.cdl  dual-rail XOR2, drive 4
* ----------------------------------------------------------------------------
.SUBCKT dcvs_xor2_4 A A_N B B_N VGND VNB VPB VPWR Q Q_N
* tree T: Q = A ^ B pulls x_n low
XT1 x_n A_N n1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XT2 x_n A n2 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* tree F
XF1 x A n1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XF2 x A_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* shared bottom pair
XB1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XB2 n2 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* stack pull-ups
XU1 n1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XU2 n2 B_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* cross-coupled loads
XL1 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XL2 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* output inverters, 3 fingers each
XNQ1 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XNQ2 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XNQ3 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XPQ1 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPQ2 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPQ3 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XNQN1 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XNQN2 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XNQN3 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XPQN1 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPQN2 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPQN3 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ENDS
