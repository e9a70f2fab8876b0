VERSION 5.7 ;
MACRO uxret_hv__inv_1
  PIN A
    DIRECTION INPUTS ;
  END A
END uxret_hv__inv_1
END LIBRARY
