magic
tech sky130A
magscale 1 2
timestamp 1797718401
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 261
