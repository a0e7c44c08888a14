* ----------------------------------------------------------------------------
* dcvs_fill_4.cdl  filler, 4 sites
* ----------------------------------------------------------------------------
.SUBCKT dcvs_fill_4 VGND VPWR
.ENDS
