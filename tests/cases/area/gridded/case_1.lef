# ----------------------------------------------------------------------------
# case_1.lef  a 10-site cell for the area report test
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO case_1
  CLASS CORE ;
  SIZE 4.800 BY 3.330 ;
  SITE dcvs ;
END case_1
END LIBRARY
