pair X1 X3 2.005 p p
