VERSION 5.7 ;
MACRO case_met1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SITE uxret_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.635 2.320 0.805 2.490 ;
    END
  END A
END case_met1
END LIBRARY
