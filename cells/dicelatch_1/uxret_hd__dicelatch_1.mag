magic
tech sky130A
magscale 1 2
timestamp 1797727430
<< nwell >>
rect -38 261 1418 582
<< pwell >>
rect 0 0 1380 261
<< nmos >>
rect 80 47 110 177
rect 257 47 287 177
rect 355 47 385 177
rect 466 47 496 177
rect 840 47 870 177
rect 951 47 981 177
rect 1143 47 1173 177
rect 1254 47 1284 177
<< pmoshvt >>
rect 257 413 287 497
rect 380 413 410 497
rect 1035 413 1065 497
rect 1143 413 1173 497
<< ndiff >>
rect 27 101 80 177
rect 27 67 35 101
rect 69 67 80 101
rect 27 47 80 67
rect 110 169 257 177
rect 110 135 121 169
rect 155 135 257 169
rect 110 101 257 135
rect 110 67 121 101
rect 155 67 257 101
rect 110 47 257 67
rect 287 101 355 177
rect 287 67 304 101
rect 338 67 355 101
rect 287 47 355 67
rect 385 169 466 177
rect 385 135 421 169
rect 455 135 466 169
rect 385 101 466 135
rect 385 67 421 101
rect 455 67 466 101
rect 385 47 466 67
rect 496 101 840 177
rect 496 67 673 101
rect 707 67 840 101
rect 496 47 840 67
rect 870 169 951 177
rect 870 135 881 169
rect 915 135 951 169
rect 870 101 951 135
rect 870 67 881 101
rect 915 67 951 101
rect 870 47 951 67
rect 981 101 1143 177
rect 981 67 1044 101
rect 1078 67 1143 101
rect 981 47 1143 67
rect 1173 169 1254 177
rect 1173 135 1209 169
rect 1243 135 1254 169
rect 1173 101 1254 135
rect 1173 67 1209 101
rect 1243 67 1254 101
rect 1173 47 1254 67
rect 1284 101 1337 177
rect 1284 67 1295 101
rect 1329 67 1337 101
rect 1284 47 1337 67
<< pdiff >>
rect 181 475 257 497
rect 181 441 189 475
rect 223 441 257 475
rect 181 413 257 441
rect 287 475 380 497
rect 287 441 316 475
rect 350 441 380 475
rect 287 413 380 441
rect 410 475 463 497
rect 410 441 421 475
rect 455 441 463 475
rect 410 413 463 441
rect 873 475 1035 497
rect 873 441 881 475
rect 915 441 1035 475
rect 873 413 1035 441
rect 1065 475 1143 497
rect 1065 441 1087 475
rect 1121 441 1143 475
rect 1065 413 1143 441
rect 1173 475 1252 497
rect 1173 441 1210 475
rect 1244 441 1252 475
rect 1173 413 1252 441
<< ndiffc >>
rect 35 67 69 101
rect 121 135 155 169
rect 121 67 155 101
rect 304 67 338 101
rect 421 135 455 169
rect 421 67 455 101
rect 673 67 707 101
rect 881 135 915 169
rect 881 67 915 101
rect 1044 67 1078 101
rect 1209 135 1243 169
rect 1209 67 1243 101
rect 1295 67 1329 101
<< pdiffc >>
rect 189 441 223 475
rect 316 441 350 475
rect 421 441 455 475
rect 881 441 915 475
rect 1087 441 1121 475
rect 1210 441 1244 475
<< poly >>
rect 257 497 287 523
rect 380 497 410 523
rect 1035 497 1065 523
rect 1143 497 1173 523
rect 257 265 287 413
rect 380 337 410 413
rect 380 307 981 337
rect 951 265 981 307
rect 1035 265 1065 413
rect 1143 265 1173 413
rect 21 249 110 265
rect 21 215 31 249
rect 65 215 110 249
rect 21 199 110 215
rect 247 249 301 265
rect 247 215 257 249
rect 291 215 301 249
rect 247 199 301 215
rect 343 249 397 265
rect 343 215 353 249
rect 387 215 397 249
rect 343 199 397 215
rect 466 249 870 265
rect 466 215 581 249
rect 615 215 870 249
rect 466 199 870 215
rect 939 249 993 265
rect 939 215 949 249
rect 983 215 993 249
rect 939 199 993 215
rect 1035 249 1089 265
rect 1035 215 1045 249
rect 1079 215 1089 249
rect 1035 199 1089 215
rect 1131 249 1185 265
rect 1131 215 1141 249
rect 1175 215 1185 249
rect 1131 199 1185 215
rect 1254 249 1322 265
rect 1254 215 1278 249
rect 1312 215 1322 249
rect 1254 199 1322 215
rect 80 177 110 199
rect 257 177 287 199
rect 355 177 385 199
rect 466 177 496 199
rect 840 177 870 199
rect 951 177 981 199
rect 1143 177 1173 199
rect 1254 177 1284 199
rect 80 21 110 47
rect 257 21 287 47
rect 355 21 385 47
rect 466 21 496 47
rect 840 21 870 47
rect 951 21 981 47
rect 1143 21 1173 47
rect 1254 21 1284 47
<< polycont >>
rect 31 215 65 249
rect 257 215 291 249
rect 353 215 387 249
rect 581 215 615 249
rect 949 215 983 249
rect 1045 215 1079 249
rect 1141 215 1175 249
rect 1278 215 1312 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1380 561
rect 316 475 350 527
rect 1087 475 1121 527
rect 173 441 189 475
rect 223 441 239 475
rect 300 441 316 475
rect 350 441 366 475
rect 405 441 421 475
rect 455 441 471 475
rect 865 441 881 475
rect 915 441 931 475
rect 1071 441 1087 475
rect 1121 441 1137 475
rect 1194 441 1210 475
rect 1244 441 1260 475
rect 31 249 65 373
rect 31 199 65 215
rect 121 169 155 299
rect 189 249 223 441
rect 421 333 455 441
rect 881 407 915 441
rect 257 299 455 333
rect 257 249 291 299
rect 257 199 291 215
rect 353 249 387 265
rect 353 199 387 215
rect 29 116 69 120
rect 29 67 35 116
rect 29 51 69 67
rect 121 101 155 135
rect 421 169 455 299
rect 581 249 615 373
rect 581 199 615 215
rect 881 373 1175 407
rect 121 51 155 67
rect 304 101 338 120
rect 304 17 338 67
rect 421 101 455 135
rect 881 169 915 373
rect 1041 357 1075 373
rect 949 249 983 299
rect 949 199 983 215
rect 1045 249 1079 265
rect 1045 199 1079 215
rect 1141 249 1175 373
rect 1210 333 1244 441
rect 1278 249 1312 373
rect 1141 199 1175 215
rect 421 51 455 67
rect 673 101 707 120
rect 673 51 707 67
rect 881 101 915 135
rect 1209 169 1243 215
rect 1278 199 1312 215
rect 881 51 915 67
rect 1044 101 1078 120
rect 1044 17 1078 67
rect 1209 101 1243 135
rect 1209 51 1243 67
rect 1295 116 1329 120
rect 1295 51 1329 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 31 373 65 407
rect 121 299 155 333
rect 189 215 223 249
rect 353 215 387 249
rect 35 101 69 116
rect 35 82 69 101
rect 581 373 615 407
rect 949 299 983 333
rect 1045 215 1079 249
rect 1210 299 1244 333
rect 1278 373 1312 407
rect 1209 215 1243 249
rect 1295 101 1329 116
rect 1295 82 1329 101
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
<< metal1 >>
rect 0 561 1380 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1380 561
rect 0 496 1380 527
rect 19 407 1324 413
rect 19 373 31 407
rect 65 373 581 407
rect 615 373 1278 407
rect 1312 373 1324 407
rect 19 367 1324 373
rect 109 333 1256 339
rect 109 299 121 333
rect 155 299 949 333
rect 983 299 1210 333
rect 1244 299 1256 333
rect 109 293 1256 299
rect 177 249 1255 255
rect 177 215 189 249
rect 223 215 353 249
rect 387 215 1045 249
rect 1079 215 1209 249
rect 1243 215 1255 249
rect 177 209 1255 215
rect 17 116 1341 122
rect 17 82 35 116
rect 69 82 1295 116
rect 1329 82 1341 116
rect 17 76 1341 82
rect 0 17 1380 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 -48 1380 -17
<< labels >>
rlabel locali 421 215 455 249 0 X1
rlabel locali 1209 135 1243 169 0 X2
rlabel locali 881 215 915 249 0 X3
rlabel locali 121 135 155 169 0 X4
rlabel locali 673 85 707 119 0 D
port 1 nsew signal input
rlabel locali 29 85 35 119 0 D_N
port 2 nsew signal input
rlabel locali 581 221 615 255 0 GATE
port 3 nsew signal input
rlabel locali 1041 357 1075 391 0 Q
port 4 nsew signal output
rlabel locali 121 221 155 255 0 Q_N
port 5 nsew signal output
rlabel metal1 0 -48 1380 48 0 VGND
port 6 nsew ground bidirectional
rlabel pwell 29 100 63 134 0 VNB
port 7 nsew ground bidirectional
rlabel nwell 29 400 63 434 0 VPB
port 8 nsew power bidirectional
rlabel metal1 0 496 1380 592 0 VPWR
port 9 nsew power bidirectional
<< properties >>
string drawing_script cells/dicelatch_1/draw.tcl
string FIXED_BBOX 0 0 1380 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1380 544
string MASKHINTS_NPC 0 195 1380 269
string MASKHINTS_NSDM 0 -38 1380 203
string MASKHINTS_PSDM 0 271 1380 582
<< end >>
