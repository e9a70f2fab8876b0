magic
tech sky130A
magscale 1 2
timestamp 1797718401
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
rect 155 527 213 561
rect 247 527 276 561
rect 80 479 114 527
rect 80 411 114 445
rect 80 343 114 377
rect 80 293 114 309
rect 150 445 166 479
rect 200 445 247 479
rect 150 411 247 445
rect 150 377 166 411
rect 200 377 247 411
rect 150 343 247 377
rect 150 309 166 343
rect 200 309 247 343
rect 29 249 110 259
rect 29 215 60 249
rect 94 215 110 249
rect 29 211 110 215
rect 80 161 114 177
rect 80 93 114 127
rect 150 161 247 309
rect 150 127 166 161
rect 200 127 247 161
rect 150 93 247 127
rect 150 59 166 93
rect 200 59 247 93
rect 80 17 114 59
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
rlabel locali 29 221 63 255 0 A
port 1 nsew signal input
rlabel metal1 0 -48 276 48 0 VGND
port 2 nsew ground bidirectional
rlabel pwell 29 100 63 134 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 29 400 63 434 0 VPB
port 4 nsew power bidirectional
rlabel metal1 0 496 276 592 0 VPWR
port 5 nsew power bidirectional
rlabel locali 213 221 247 255 0 Y
port 6 nsew signal output
<< properties >>
string drawing_script cells/inv_1/draw.tcl
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
