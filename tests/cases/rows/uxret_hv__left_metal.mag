magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 10 200 38 400
<< properties >>
string FIXED_BBOX 0 0 192 814
<< end >>
