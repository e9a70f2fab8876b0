MACRO uxret_hv__dicelatch_1
  CLASS CORE ;
  SIZE 9.600 BY 4.070 ;
END uxret_hv__dicelatch_1
