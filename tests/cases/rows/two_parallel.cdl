* two devices between the same two nets: one piece
.SUBCKT two_parallel A Y VGND VNB
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
