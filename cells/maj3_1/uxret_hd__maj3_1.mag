magic
tech sky130A
magscale 1 2
timestamp 1797726998
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 0 0 828 261
<< nmos >>
rect 123 47 153 177
rect 219 47 249 177
rect 315 47 345 177
rect 455 47 485 177
rect 551 47 581 177
rect 647 47 677 177
<< pmoshvt >>
rect 123 297 153 497
rect 219 297 249 497
rect 315 297 345 497
rect 455 297 485 497
rect 551 297 581 497
rect 647 297 677 497
<< ndiff >>
rect 70 161 123 177
rect 70 127 78 161
rect 112 127 123 161
rect 70 93 123 127
rect 70 59 78 93
rect 112 59 123 93
rect 70 47 123 59
rect 153 93 219 177
rect 153 59 169 93
rect 203 59 219 93
rect 153 47 219 59
rect 249 161 315 177
rect 249 127 265 161
rect 299 127 315 161
rect 249 93 315 127
rect 249 59 265 93
rect 299 59 315 93
rect 249 47 315 59
rect 345 161 455 177
rect 345 127 383 161
rect 417 127 455 161
rect 345 93 455 127
rect 345 59 383 93
rect 417 59 455 93
rect 345 47 455 59
rect 485 47 551 177
rect 581 93 647 177
rect 581 59 597 93
rect 631 59 647 93
rect 581 47 647 59
rect 677 161 759 177
rect 677 127 717 161
rect 751 127 759 161
rect 677 93 759 127
rect 677 59 717 93
rect 751 59 759 93
rect 677 47 759 59
<< pdiff >>
rect 70 479 123 497
rect 70 445 78 479
rect 112 445 123 479
rect 70 411 123 445
rect 70 377 78 411
rect 112 377 123 411
rect 70 343 123 377
rect 70 309 78 343
rect 112 309 123 343
rect 70 297 123 309
rect 153 479 219 497
rect 153 445 169 479
rect 203 445 219 479
rect 153 411 219 445
rect 153 377 169 411
rect 203 377 219 411
rect 153 297 219 377
rect 249 479 315 497
rect 249 445 265 479
rect 299 445 315 479
rect 249 411 315 445
rect 249 377 265 411
rect 299 377 315 411
rect 249 343 315 377
rect 249 309 265 343
rect 299 309 315 343
rect 249 297 315 309
rect 345 479 455 497
rect 345 445 383 479
rect 417 445 455 479
rect 345 411 455 445
rect 345 377 383 411
rect 417 377 455 411
rect 345 343 455 377
rect 345 309 383 343
rect 417 309 455 343
rect 345 297 455 309
rect 485 297 551 497
rect 581 479 647 497
rect 581 445 597 479
rect 631 445 647 479
rect 581 411 647 445
rect 581 377 597 411
rect 631 377 647 411
rect 581 297 647 377
rect 677 479 759 497
rect 677 445 717 479
rect 751 445 759 479
rect 677 411 759 445
rect 677 377 717 411
rect 751 377 759 411
rect 677 343 759 377
rect 677 309 717 343
rect 751 309 759 343
rect 677 297 759 309
<< ndiffc >>
rect 78 127 112 161
rect 78 59 112 93
rect 169 59 203 93
rect 265 127 299 161
rect 265 59 299 93
rect 383 127 417 161
rect 383 59 417 93
rect 597 59 631 93
rect 717 127 751 161
rect 717 59 751 93
<< pdiffc >>
rect 78 445 112 479
rect 78 377 112 411
rect 78 309 112 343
rect 169 445 203 479
rect 169 377 203 411
rect 265 445 299 479
rect 265 377 299 411
rect 265 309 299 343
rect 383 445 417 479
rect 383 377 417 411
rect 383 309 417 343
rect 597 445 631 479
rect 597 377 631 411
rect 717 445 751 479
rect 717 377 751 411
rect 717 309 751 343
<< poly >>
rect 123 497 153 523
rect 219 497 249 523
rect 315 497 345 523
rect 455 497 485 523
rect 551 497 581 523
rect 647 497 677 523
rect 123 265 153 297
rect 219 265 249 297
rect 315 265 345 297
rect 455 265 485 297
rect 551 265 581 297
rect 647 265 677 297
rect 111 249 165 265
rect 111 215 121 249
rect 155 215 165 249
rect 111 199 165 215
rect 207 249 261 265
rect 207 215 217 249
rect 251 215 261 249
rect 207 199 261 215
rect 303 249 357 265
rect 303 215 313 249
rect 347 215 357 249
rect 303 199 357 215
rect 443 249 497 265
rect 443 215 453 249
rect 487 215 497 249
rect 443 199 497 215
rect 539 249 593 265
rect 539 215 549 249
rect 583 215 593 249
rect 539 199 593 215
rect 635 249 689 265
rect 635 215 645 249
rect 679 215 689 249
rect 635 199 689 215
rect 123 177 153 199
rect 219 177 249 199
rect 315 177 345 199
rect 455 177 485 199
rect 551 177 581 199
rect 647 177 677 199
rect 123 21 153 47
rect 219 21 249 47
rect 315 21 345 47
rect 455 21 485 47
rect 551 21 581 47
rect 647 21 677 47
<< polycont >>
rect 121 215 155 249
rect 217 215 251 249
rect 313 215 347 249
rect 453 215 487 249
rect 549 215 583 249
rect 645 215 679 249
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
rect 799 527 828 561
rect 169 479 203 527
rect 597 479 631 527
rect 62 445 78 479
rect 112 445 128 479
rect 62 411 128 445
rect 62 377 78 411
rect 112 377 128 411
rect 62 343 128 377
rect 169 411 203 445
rect 169 361 203 377
rect 249 445 265 479
rect 299 445 315 479
rect 249 411 315 445
rect 249 377 265 411
rect 299 377 315 411
rect 62 309 78 343
rect 112 309 128 343
rect 249 343 315 377
rect 249 309 265 343
rect 299 309 315 343
rect 367 445 383 479
rect 417 445 433 479
rect 367 411 433 445
rect 367 377 383 411
rect 417 377 433 411
rect 367 343 433 377
rect 597 411 631 445
rect 597 361 631 377
rect 673 445 717 479
rect 751 445 767 479
rect 673 411 767 445
rect 673 377 717 411
rect 751 377 767 411
rect 367 309 383 343
rect 417 309 433 343
rect 673 343 767 377
rect 673 309 717 343
rect 751 309 767 343
rect 121 249 155 265
rect 121 199 155 215
rect 213 249 251 265
rect 213 215 217 249
rect 213 199 251 215
rect 305 249 347 265
rect 305 215 313 249
rect 305 199 347 215
rect 383 161 417 309
rect 453 249 487 265
rect 453 199 487 215
rect 549 249 583 265
rect 549 199 583 215
rect 645 249 679 265
rect 645 199 679 215
rect 717 161 751 309
rect 62 59 78 161
rect 112 59 128 161
rect 169 93 203 109
rect 249 59 265 161
rect 299 59 315 161
rect 367 59 383 161
rect 417 59 433 161
rect 701 127 717 161
rect 751 127 767 161
rect 597 93 631 109
rect 701 93 767 127
rect 701 59 717 93
rect 751 59 767 93
rect 169 17 203 59
rect 597 17 631 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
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
rect 78 377 112 411
rect 265 377 299 411
rect 121 215 155 249
rect 217 215 251 249
rect 453 215 487 249
rect 549 215 583 249
rect 645 215 679 249
rect 78 93 112 127
rect 265 93 299 127
rect 383 93 417 127
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 561 828 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 0 496 828 527
rect 66 411 311 417
rect 66 377 78 411
rect 112 377 265 411
rect 299 377 311 411
rect 66 371 311 377
rect 109 283 595 317
rect 109 249 167 283
rect 109 215 121 249
rect 155 215 167 249
rect 109 209 167 215
rect 205 249 499 255
rect 205 215 217 249
rect 251 215 453 249
rect 487 215 499 249
rect 205 209 499 215
rect 537 249 595 283
rect 537 215 549 249
rect 583 215 595 249
rect 537 209 595 215
rect 639 249 685 261
rect 639 215 645 249
rect 679 215 685 249
rect 639 133 685 215
rect 66 127 311 133
rect 66 93 78 127
rect 112 93 265 127
rect 299 93 311 127
rect 66 87 311 93
rect 371 127 685 133
rect 371 93 383 127
rect 417 93 685 127
rect 371 87 685 93
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< labels >>
rlabel locali 383 161 417 195 0 Y_N
rlabel locali 121 249 155 255 0 A
port 1 nsew signal input
rlabel locali 213 221 217 255 0 B
port 2 nsew signal input
rlabel locali 305 221 339 255 0 C
port 3 nsew signal input
rlabel metal1 0 -48 828 48 0 VGND
port 4 nsew ground bidirectional
rlabel pwell 29 100 63 134 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 29 400 63 434 0 VPB
port 6 nsew power bidirectional
rlabel metal1 0 496 828 592 0 VPWR
port 7 nsew power bidirectional
rlabel locali 673 357 707 391 0 Y
port 8 nsew signal output
<< properties >>
string drawing_script cells/maj3_1/draw.tcl
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 828 544
string MASKHINTS_NPC 0 195 828 269
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
<< end >>
