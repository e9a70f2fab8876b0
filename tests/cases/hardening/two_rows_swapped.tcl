pair X2 X4 7.0 p p
pair X3 X1 2.0 p p
