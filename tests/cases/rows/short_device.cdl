* garbled: a device line without its body terminal
.SUBCKT short_device A Y VGND VNB
XN1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
