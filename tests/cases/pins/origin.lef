VERSION 5.7 ;
MACRO case_origin
  CLASS CORE ;
  ORIGIN 0.100 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SITE uxret_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.055 1.950 0.225 2.120 ;
    END
  END A
END case_origin
END LIBRARY
