# ----------------------------------------------------------------------------
# cut_short.lef  a LEF that ends inside a PORT
# ----------------------------------------------------------------------------
MACRO cut_short
  PIN VPWR
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.090 0.960 3.570 ;
