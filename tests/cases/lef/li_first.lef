# ----------------------------------------------------------------------------
# li_first.lef  a supply port written li1 first
# ----------------------------------------------------------------------------
MACRO li_first
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.315 0.805 1.645 ;
      LAYER met1 ;
        RECT 0.600 1.400 0.840 1.560 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.875 0.240 1.045 0.905 ;
        RECT 0.000 -0.240 0.960 0.240 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
END li_first
END LIBRARY
