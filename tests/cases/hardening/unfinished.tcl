pair X1 X3 2.0 p p
pair X2 X4 {2.0 n n
