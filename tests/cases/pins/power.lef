VERSION 5.7 ;
MACRO case_power
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 4.070 ;
  SITE uxret_hv ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 0.480 4.310 ;
    END
  END VPWR
END case_power
END LIBRARY
