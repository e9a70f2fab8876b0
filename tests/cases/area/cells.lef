VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE case_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 2.72 ;
END case_site

MACRO case_flop
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 7.36 BY 2.72 ;
  SYMMETRY X Y ;
  SITE case_site ;
END case_flop

MACRO case_mux
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.14 BY 2.72 ;
  SYMMETRY X Y ;
  SITE case_site ;
END case_mux

MACRO case_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  SIZE 0.46 BY 2.72 ;
  SYMMETRY X Y ;
  SITE case_site ;
END case_tap

MACRO case_fill
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.46 BY 2.72 ;
  SYMMETRY X Y ;
  SITE case_site ;
END case_fill

END LIBRARY
