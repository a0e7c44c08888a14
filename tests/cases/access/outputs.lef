# ----------------------------------------------------------------------------
# outputs.lef  pins with known column and track counts
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO outputs
  SIZE 2.880 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.315 0.805 1.645 ;
    END
  END A
  PIN OFF
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 1.355 1.315 1.525 1.645 ;
    END
  END OFF
  PIN ONE
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 2.075 2.150 2.245 2.290 ;
    END
  END ONE
  PIN SHORT_FIRST
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 0.155 2.050 0.325 2.400 ;
        RECT 2.555 0.575 2.725 2.755 ;
    END
  END SHORT_FIRST
  PIN LONG_FIRST
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.575 2.725 2.755 ;
        RECT 0.155 2.050 0.325 2.400 ;
    END
  END LONG_FIRST
END outputs
END LIBRARY
