* ----------------------------------------------------------------------------
* dcvs_conb_1.cdl  constant high and low tie
* ----------------------------------------------------------------------------
.SUBCKT dcvs_conb_1 VGND VNB VPB VPWR HI LO
* each tie holds the gate of the other
XN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
