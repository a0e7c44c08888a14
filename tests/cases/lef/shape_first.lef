# ----------------------------------------------------------------------------
# shape_first.lef  a port shape before its first LAYER
# ----------------------------------------------------------------------------
MACRO shape_first
  PIN VPWR
    USE POWER ;
    PORT
        RECT 0.000 3.090 0.960 3.570 ;
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
END shape_first
