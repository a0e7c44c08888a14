* ----------------------------------------------------------------------------
* dcvs_fill_1.cdl  filler, 1 site
* ----------------------------------------------------------------------------
.SUBCKT dcvs_fill_1 VGND VPWR
.ENDS
