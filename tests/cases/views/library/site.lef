VERSION 5.7 ;
SITE case_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END case_site
END LIBRARY
