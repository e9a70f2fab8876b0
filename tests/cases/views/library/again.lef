VERSION 5.7 ;
MACRO case_one
  CLASS CORE ;
  SIZE 0.480 BY 4.070 ;
  SITE uxret_hv ;
END case_one
END LIBRARY
