# hand sum, um2: case_flop 7.36 x 2.72 = 20.0192, case_mux 4.14 x 2.72 = 11.2608,
# case_tap 0.46 x 2.72 = 1.2512, together 32.5312
# core: 2 rows of 20 sites, 9.20 x 5.44 = 50.048 um2, so 32.5312 / 50.048 = 65.00 %
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN hand ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 5440 ) ;
ROW row_0 case_site 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW row_1 case_site 0 2720 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
- flop case_flop + PLACED ( 0 0 ) N ;
- mux case_mux + PLACED ( 0 2720 ) FS ;
- tap case_tap + PLACED ( 7360 0 ) N ;
END COMPONENTS
END DESIGN
