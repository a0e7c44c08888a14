* ----------------------------------------------------------------------------
* ao21_pullup_b1_a2.cdl  dcvs_ao21 with the pull-up on m through B1 and A2
* ----------------------------------------------------------------------------
* The pull-up conducts only with B1 and A2 low, where nothing joins m to
* VGND, so the switch-level walk must pass this case.
.SUBCKT dcvs_ao21_1 A1 A1_N A2 A2_N B1 B1_N VGND VNB VPB VPWR Q Q_N
XT1 x_n A1 m VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XT2 m A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XT3 x_n B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XF1 m_n A1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XF2 m_n A2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XF3 x B1_N m_n VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XU1 u B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XU2 m A2 u VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XL1 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XL2 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XNQ Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XPQ Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNQN Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XPQN Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
