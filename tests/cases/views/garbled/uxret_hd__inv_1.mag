magic
tech sky130A
magscale 1 2
timestamp 1797718135
<< checkpaint >>
rect -1298 -1308 1574 1852
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 261
<< nmos >>
rect 125 47 155 177
<< pmoshvt >>
rect 125 297 155 497
<< ndiff >>
rect 72 161 125 177
rect 72 127 80 161
rect 114 127 125 161
rect 72 93 125 127
rect 72 59 80 93
rect 114 59 125 93
rect 72 47 125 59
rect 155 161 208 177
rect 155 127 166 161
rect 200 127 208 161
rect 155 93 208 127
rect 155 59 166 93
rect 200 59 208 93
rect 155 47 208 59
<< pdiff >>
rect 72 479 125 497
rect 72 445 80 479
rect 114 445 125 479
rect 72 411 125 445
rect 72 377 80 411
rect 114 377 125 411
rect 72 343 125 377
rect 72 309 80 343
rect 114 309 125 343
rect 72 297 125 309
rect 155 479 208 497
rect 155 445 166 479
rect 200 445 208 479
rect 155 411 208 445
rect 155 377 166 411
rect 200 377 208 411
rect 155 343 208 377
rect 155 309 166 343
rect 200 309 208 343
rect 155 297 208 309
<< ndiffc >>
rect 80 127 114 161
rect 80 59 114 93
rect 166 127 200 161
rect 166 59 200 93
<< pdiffc >>
rect 80 445 114 479
rect 80 377 114 411
rect 80 309 114 343
rect 166 445 200 479
rect 166 377 200 411
rect 166 309 200 343
<< poly >>
rect 125 497 155 523
rect 125 265 155 297
rect 50 249 155 265
rect 50 215 60 249
rect 94 215 155 249
rect 50 199 155 215
rect 125 177 155 199
rect 125 21 155 47
<< polycont >>
rect 60 215 94 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
