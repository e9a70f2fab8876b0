pair X3 Q 2.0
