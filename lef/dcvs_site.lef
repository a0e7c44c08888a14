# ----------------------------------------------------------------------------
# dcvs_site.lef  site of the oscascodegrid row
# ----------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE dcvs
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END dcvs

END LIBRARY
