# same-state pairs, raised through p or lowered through n together
pair X1 X3 2.0 p p
pair X1 X3 2.0 n n
pair X2 X4 2.0 p p
pair X2 X4 2.0 n n

# adjacent pairs, Xi raised while X(i+1) is lowered
pair X1 X2 2.0 p n
pair X2 X3 2.0 p n
pair X3 X4 2.0 p n
pair X4 X1 2.0 p n
