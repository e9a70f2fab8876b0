pair X1 X3 2.0013
