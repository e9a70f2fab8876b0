VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 5440 ) ;
COMPONENTS 1 ;
- flop case_flop + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
