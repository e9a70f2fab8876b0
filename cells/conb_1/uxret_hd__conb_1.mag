magic
tech sky130A
magscale 1 2
timestamp 1797718403
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 261
<< nmos >>
rect 80 47 110 177
rect 166 47 196 177
<< pmoshvt >>
rect 80 297 110 497
rect 166 297 196 497
<< ndiff >>
rect 27 161 80 177
rect 27 127 35 161
rect 69 127 80 161
rect 27 93 80 127
rect 27 59 35 93
rect 69 59 80 93
rect 27 47 80 59
rect 110 161 166 177
rect 110 127 121 161
rect 155 127 166 161
rect 110 93 166 127
rect 110 59 121 93
rect 155 59 166 93
rect 110 47 166 59
rect 196 161 249 177
rect 196 127 207 161
rect 241 127 249 161
rect 196 93 249 127
rect 196 59 207 93
rect 241 59 249 93
rect 196 47 249 59
<< pdiff >>
rect 27 479 80 497
rect 27 445 35 479
rect 69 445 80 479
rect 27 411 80 445
rect 27 377 35 411
rect 69 377 80 411
rect 27 343 80 377
rect 27 309 35 343
rect 69 309 80 343
rect 27 297 80 309
rect 110 479 166 497
rect 110 445 121 479
rect 155 445 166 479
rect 110 411 166 445
rect 110 377 121 411
rect 155 377 166 411
rect 110 343 166 377
rect 110 309 121 343
rect 155 309 166 343
rect 110 297 166 309
rect 196 479 249 497
rect 196 445 207 479
rect 241 445 249 479
rect 196 411 249 445
rect 196 377 207 411
rect 241 377 249 411
rect 196 343 249 377
rect 196 309 207 343
rect 241 309 249 343
rect 196 297 249 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 121 127 155 161
rect 121 59 155 93
rect 207 127 241 161
rect 207 59 241 93
<< pdiffc >>
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 121 445 155 479
rect 121 377 155 411
rect 121 309 155 343
rect 207 445 241 479
rect 207 377 241 411
rect 207 309 241 343
<< poly >>
rect 80 497 110 523
rect 166 497 196 523
rect 80 265 110 297
rect 25 249 110 265
rect 25 215 35 249
rect 69 215 110 249
rect 25 199 110 215
rect 80 177 110 199
rect 166 265 196 297
rect 166 249 251 265
rect 166 215 207 249
rect 241 215 251 249
rect 166 199 251 215
rect 166 177 196 199
rect 80 21 110 47
rect 166 21 196 47
<< polycont >>
rect 35 215 69 249
rect 207 215 241 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 121 479 155 527
rect 19 445 35 479
rect 69 445 85 479
rect 19 411 85 445
rect 19 377 35 411
rect 69 377 85 411
rect 19 343 85 377
rect 19 309 35 343
rect 69 309 85 343
rect 121 411 155 445
rect 121 343 155 377
rect 121 293 155 309
rect 191 445 207 479
rect 241 445 257 479
rect 191 411 257 445
rect 191 377 207 411
rect 241 377 257 411
rect 191 343 257 377
rect 191 309 207 343
rect 241 309 257 343
rect 191 249 257 309
rect 19 215 35 249
rect 69 215 85 249
rect 191 215 207 249
rect 241 215 257 249
rect 19 161 85 215
rect 19 127 35 161
rect 69 127 85 161
rect 19 93 85 127
rect 19 59 35 93
rect 69 59 85 93
rect 121 161 155 177
rect 121 93 155 127
rect 191 127 207 161
rect 241 127 257 161
rect 191 93 257 127
rect 191 59 207 93
rect 241 59 257 93
rect 121 17 155 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 496 276 527
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
rlabel locali 35 140 69 174 0 gate_hi
rlabel locali 207 221 241 255 0 gate_lo
rlabel metal1 0 -48 276 48 0 VGND
port 1 nsew ground bidirectional
rlabel pwell 29 100 63 134 0 VNB
port 2 nsew ground bidirectional
rlabel nwell 29 400 63 434 0 VPB
port 3 nsew power bidirectional
rlabel metal1 0 496 276 592 0 VPWR
port 4 nsew power bidirectional
rlabel locali 29 357 63 391 0 HI
port 5 nsew signal output
rlabel locali 213 85 247 119 0 LO
port 6 nsew signal output
<< properties >>
string drawing_script cells/conb_1/draw.tcl
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
