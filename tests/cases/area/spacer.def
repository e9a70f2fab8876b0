# the three cells of hand.def and two fill cells, which are CORE SPACER and
# stay out of the sum, so the cell area is 32.5312 um2 again
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN spacer ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 5440 ) ;
ROW row_0 case_site 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW row_1 case_site 0 2720 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
- flop case_flop + PLACED ( 0 0 ) N ;
- mux case_mux + PLACED ( 0 2720 ) FS ;
- tap case_tap + PLACED ( 7360 0 ) N ;
- fill_0 case_fill + PLACED ( 7820 0 ) N ;
- fill_1 case_fill + PLACED ( 4140 2720 ) FS ;
END COMPONENTS
END DESIGN
