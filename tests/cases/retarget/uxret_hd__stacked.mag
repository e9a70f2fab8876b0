magic
tech sky130A
magscale 1 2
timestamp 1797718401
<< ndiff >>
rect 130 100 230 180
<< pdiff >>
rect 130 320 230 420
<< ndiffc >>
rect 163 123 197 157
<< pdiffc >>
rect 163 353 197 387
<< locali >>
rect 155 115 205 165
rect 155 345 205 395
<< labels >>
rlabel locali 163 123 197 157 0 A
rlabel locali 163 353 197 387 0 B
<< properties >>
string FIXED_BBOX 0 0 460 544
<< end >>
