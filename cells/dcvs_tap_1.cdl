* ----------------------------------------------------------------------------
* dcvs_tap_1.cdl  well and substrate tie
* ----------------------------------------------------------------------------
.SUBCKT dcvs_tap_1 VGND VPWR
.ENDS
