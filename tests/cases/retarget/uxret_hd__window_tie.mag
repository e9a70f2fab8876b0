magic
tech sky130A
magscale 1 2
timestamp 1797718401
<< poly >>
rect 10 150 64 204
rect 90 290 144 344
<< polycont >>
rect 20 160 54 194
rect 100 300 134 334
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
