VERSION 5.7 ;
MACRO uxret_hv__inv_1
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
  END Y
END uxret_hv__inv_1
END LIBRARY
