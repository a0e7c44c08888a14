* ----------------------------------------------------------------------------
* and2_garbled.cdl  dcvs_and2 with a device line cut short
* ----------------------------------------------------------------------------
.SUBCKT dcvs_and2_1 A A_N B B_N VGND VNB VPB VPWR Q Q_N
XT1 x_n A m VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XT2 m B
.ENDS
