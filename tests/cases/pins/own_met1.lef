VERSION 5.7 ;
MACRO case_own_met1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SITE uxret_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.950 0.325 2.120 ;
      LAYER met1 ;
        RECT 0.100 1.900 0.900 2.170 ;
    END
  END A
END case_own_met1
END LIBRARY
