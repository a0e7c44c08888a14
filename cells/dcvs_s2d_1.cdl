* ----------------------------------------------------------------------------
* dcvs_s2d_1.cdl  single-rail to dual-rail converter, drive 1
* ----------------------------------------------------------------------------
.SUBCKT dcvs_s2d_1 A VGND VNB VPB VPWR Q Q_N
* input inverter
XIN a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* transmission gate from A, so that tree T launches with tree F
XGN A VPWR a_d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGP A VGND a_d VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* tree T: Q = A pulls x_n low
XT1 x_n a_d VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* tree F
XF1 x a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* cross-coupled loads
XL1 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XL2 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
* output inverters
XNQ Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQ Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XNQN Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQN Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ENDS
