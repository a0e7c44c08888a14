# ----------------------------------------------------------------------------
# case_1.lef  a SIZE that does not read
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO case_1
  CLASS CORE ;
  SIZE 4.8OO BY 3.330 ;
  SITE dcvs ;
END case_1
END LIBRARY
