VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN garbled ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 5440 ) ;
ROW row_0 case_site 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW row_1 case_site 0 2720 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
- flop case_flop + PLACED ( 0 0 ) N ;
- mux case_mux + PLACED ( 0 27z0 ) FS ;
- tap case_tap + PLACED ( 7360 0 ) N ;
END COMPONENTS
END DESIGN
