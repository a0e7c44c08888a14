* ----------------------------------------------------------------------------
* dcvs_ao21_4.cdl  dual-rail AO21, drive 4
* ----------------------------------------------------------------------------
.SUBCKT dcvs_ao21_4 A1 A1_N A2 A2_N B1 B1_N VGND VNB VPB VPWR Q Q_N
* tree T: Q = (A1 & A2) | B1 pulls x_n low, two stacks and two B1 fingers
XT1 x_n A1 m VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XT2 m A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XT3 x_n B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
XT4 x_n A1 m VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XT5 m A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XT6 x_n B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
* tree F, two fingers a device
XF1 m_n A1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XF2 m_n A1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XF3 m_n A2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XF4 m_n A2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XF5 x B1_N m_n VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XF6 x B1_N m_n VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
* cross-coupled loads
XL1 x_n x VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
XL2 x x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
* pull-ups of m and m_n, each gated off whenever its node can reach VGND
XUT1 u_t B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.19
XUT2 m A2 u_t VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.19
XUF1 u_f A1_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.19
XUF2 m_n A2_N u_f VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.19
* output inverters, 5 nfet and 3 pfet fingers each
XNQ1 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ2 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ3 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ4 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQ5 Q x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQ1 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.17
XPQ2 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.17
XPQ3 Q x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.17
XNQN1 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN2 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN3 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN4 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNQN5 Q_N x VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPQN1 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.17
XPQN2 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.17
XPQN3 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.17
.ENDS
