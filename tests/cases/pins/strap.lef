VERSION 5.7 ;
MACRO case_strap
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SITE uxret_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.070 1.790 1.370 2.020 ;
    END
  END A
END case_strap
END LIBRARY
