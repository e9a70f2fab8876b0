# same-state pair
pairs X1 X3 2.0
