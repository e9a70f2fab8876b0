pair X1 X1 2.0
