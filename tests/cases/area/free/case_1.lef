# ----------------------------------------------------------------------------
# case_1.lef  the same cell free, 9 sites, for the area report test
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO case_1
  CLASS CORE ;
  SIZE 4.320 BY 3.330 ;
  SITE dcvs ;
END case_1
END LIBRARY
