VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN fill_only ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 5440 ) ;
ROW row_0 case_site 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW row_1 case_site 0 2720 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
- fill_0 case_fill + PLACED ( 0 0 ) N ;
- fill_1 case_fill + PLACED ( 0 2720 ) FS ;
END COMPONENTS
END DESIGN
