# a distance that is not a number
pair X1 X3 two p p
