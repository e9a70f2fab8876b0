VERSION 5.7 ;
MACRO uxret_hv__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SITE uxret_hv ;
END uxret_hv__inv_1
END LIBRARY
