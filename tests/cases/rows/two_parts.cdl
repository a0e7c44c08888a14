* two unconnected devices: one piece each
.SUBCKT two_parts A Y Z VGND VSS VNB
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Z A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
