* ----------------------------------------------------------------------------
* dcvs_fill_2.cdl  filler, 2 sites
* ----------------------------------------------------------------------------
.SUBCKT dcvs_fill_2 VGND VPWR
.ENDS
