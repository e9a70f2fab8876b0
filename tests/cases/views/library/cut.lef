VERSION 5.7 ;
MACRO case_two
  CLASS CORE ;
  SIZE 0.960 BY 4.070 ;
  SITE uxret_hv ;
END case_two
