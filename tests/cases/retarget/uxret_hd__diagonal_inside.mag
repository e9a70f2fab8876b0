magic
tech sky130A
magscale 1 2
timestamp 1797718401
<< locali >>
rect 20 260 88 294
rect 100 327 168 361
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
