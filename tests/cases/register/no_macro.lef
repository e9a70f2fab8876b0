VERSION 5.7 ;
BUSBITCHARS "[]" ;
END LIBRARY
