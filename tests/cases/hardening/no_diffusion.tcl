pair D X1 2.0 p p
