pair X1 X3 0
