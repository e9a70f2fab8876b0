pair X1 X9 2.0
