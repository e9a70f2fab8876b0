pair X1 X3 2.0
pair X1 X5 2.0 p n
