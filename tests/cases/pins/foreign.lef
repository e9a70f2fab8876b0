VERSION 5.7 ;
MACRO case_foreign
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
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.950 0.805 2.120 ;
      LAYER met1 ;
        RECT 0.070 1.950 0.890 2.120 ;
    END
  END B
END case_foreign
END LIBRARY
