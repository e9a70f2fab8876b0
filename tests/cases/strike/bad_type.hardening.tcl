# a diffusion type other than p or n
pair X1 X3 2.0 p q
