* three devices that meet only at VGND: two pieces
.SUBCKT three_on_one_net A Y1 Y2 Y3 VGND VNB
XN1 Y1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
