VERSION 5.7 ;
MACRO case_met2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SITE uxret_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.155 1.950 0.325 2.120 ;
    END
  END A
END case_met2
END LIBRARY
