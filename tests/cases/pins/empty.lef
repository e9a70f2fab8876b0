VERSION 5.7 ;
MACRO case_empty
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SITE uxret_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
    END
  END A
END case_empty
END LIBRARY
