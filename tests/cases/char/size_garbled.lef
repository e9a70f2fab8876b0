VERSION 5.7 ;
MACRO uxret_hv__inv_1
  CLASS CORE ;
  SIZE 1.440 4.070 ;
END uxret_hv__inv_1
END LIBRARY
