* garbled: the subcircuit is never closed
.SUBCKT well_first VGND VPWR
