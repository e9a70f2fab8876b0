VERSION 5.7 ;
MACRO case_low
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SITE uxret_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.955 0.325 2.120 ;
    END
  END A
END case_low
END LIBRARY
