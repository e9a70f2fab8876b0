VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN unknown ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 5440 ) ;
ROW row_0 case_site 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW row_1 case_site 0 2720 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
- flop case_flop + PLACED ( 0 0 ) N ;
- ghost case_nosuch + PLACED ( 0 2720 ) FS ;
- tap case_tap + PLACED ( 7360 0 ) N ;
END COMPONENTS
END DESIGN
