magic
tech sky130A
magscale 1 2
timestamp 1797718401
<< ndiff >>
rect 72 47 125 247
rect 155 47 208 247
<< nmos >>
rect 125 47 155 247
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
