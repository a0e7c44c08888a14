* ----------------------------------------------------------------------------
* dcvs_s2d_4.cdl  single-rail to dual-rail converter, drive 4
* ----------------------------------------------------------------------------
.SUBCKT dcvs_s2d_4 A VGND VNB VPB VPWR Q Q_N
* input inverter, two pfet fingers
XIN a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XIP1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XIP2 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* transmission gate from A, so that tree T launches with tree F
XGN A VPWR a_d VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XGP A VGND a_d VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
* tree T: Q = A pulls x_n low, two fingers
XT1 x_n a_d VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XT2 x_n a_d VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* tree F, two fingers
XF1 x a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XF2 x a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* cross-coupled loads, two fingers each
XL1 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XL2 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XL3 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XL4 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* output inverters, 5 fingers each
XNQ1 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ2 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ3 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ4 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ5 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQ1 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.19
XPQ2 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.19
XPQ3 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.19
XPQ4 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.19
XPQ5 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.19
XNQN1 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN2 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN3 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN4 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN5 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQN1 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.19
XPQN2 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.19
XPQN3 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.19
XPQN4 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.19
XPQN5 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.19
.ENDS
