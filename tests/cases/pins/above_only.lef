VERSION 5.7 ;
MACRO case_above_only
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
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.000 2.295 0.900 2.500 ;
  END
END case_above_only
END LIBRARY
