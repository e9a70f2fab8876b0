VERSION 5.7 ;
MACRO case_gap
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SITE uxret_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.950 0.325 2.000 ;
      LAYER li1 ;
        RECT 0.155 2.005 0.325 2.120 ;
    END
  END A
END case_gap
END LIBRARY
