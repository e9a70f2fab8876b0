pair X1 X3 2.0 p p
pair X2 X4 7.0 p p
