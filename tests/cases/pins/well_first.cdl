* ----------------------------------------------------------------------------
* well_first.cdl  ports of the well_first test cell
* ----------------------------------------------------------------------------
.SUBCKT well_first VGND VPWR
.ENDS
