pair X1 X3 2.0 p p ;# the n row is left to another table
pair X2 X4 2.5
