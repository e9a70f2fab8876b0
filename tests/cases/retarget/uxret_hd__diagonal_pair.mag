magic
tech sky130A
magscale 1 2
timestamp 1797718401
<< ndiff >>
rect 130 100 230 180
<< pdiff >>
rect 250 320 350 420
<< ndiffc >>
rect 163 123 197 157
<< pdiffc >>
rect 283 353 317 387
<< locali >>
rect 155 115 205 165
rect 275 345 325 395
<< labels >>
rlabel locali 163 123 197 157 0 A
rlabel locali 283 353 317 387 0 B
<< properties >>
string FIXED_BBOX 0 0 460 544
<< end >>
