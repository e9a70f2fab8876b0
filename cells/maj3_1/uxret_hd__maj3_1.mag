magic
tech sky130A
magscale 1 2
timestamp 1797766624
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 0 0 828 261
<< nmos >>
rect 108 47 138 177
rect 204 47 234 177
rect 315 47 345 177
rect 455 47 485 177
rect 551 47 581 177
rect 647 47 677 177
<< pmoshvt >>
rect 108 297 138 497
rect 204 297 234 497
rect 315 297 345 497
rect 455 297 485 497
rect 551 297 581 497
rect 647 297 677 497
<< ndiff >>
rect 55 161 108 177
rect 55 127 63 161
rect 97 127 108 161
rect 55 93 108 127
rect 55 59 63 93
rect 97 59 108 93
rect 55 47 108 59
rect 138 93 204 177
rect 138 59 154 93
rect 188 59 204 93
rect 138 47 204 59
rect 234 127 315 177
rect 234 93 245 127
rect 279 93 315 127
rect 234 47 315 93
rect 345 161 455 177
rect 345 127 383 161
rect 417 127 455 161
rect 345 47 455 127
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
rect 55 479 108 497
rect 55 445 63 479
rect 97 445 108 479
rect 55 411 108 445
rect 55 377 63 411
rect 97 377 108 411
rect 55 343 108 377
rect 55 309 63 343
rect 97 309 108 343
rect 55 297 108 309
rect 138 479 204 497
rect 138 445 154 479
rect 188 445 204 479
rect 138 411 204 445
rect 138 377 154 411
rect 188 377 204 411
rect 138 297 204 377
rect 234 479 315 497
rect 234 445 265 479
rect 299 445 315 479
rect 234 411 315 445
rect 234 377 265 411
rect 299 377 315 411
rect 234 343 315 377
rect 234 309 265 343
rect 299 309 315 343
rect 234 297 315 309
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
rect 63 127 97 161
rect 63 59 97 93
rect 154 59 188 93
rect 245 93 279 127
rect 383 127 417 161
rect 597 59 631 93
rect 717 127 751 161
rect 717 59 751 93
<< pdiffc >>
rect 63 445 97 479
rect 63 377 97 411
rect 63 309 97 343
rect 154 445 188 479
rect 154 377 188 411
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
rect 108 497 138 523
rect 204 497 234 523
rect 315 497 345 523
rect 455 497 485 523
rect 551 497 581 523
rect 647 497 677 523
rect 108 265 138 297
rect 204 265 234 297
rect 315 265 345 297
rect 455 265 485 297
rect 551 265 581 297
rect 647 265 677 297
rect 96 249 150 265
rect 96 215 106 249
rect 140 215 150 249
rect 96 199 150 215
rect 192 249 246 265
rect 192 215 202 249
rect 236 215 246 249
rect 192 199 246 215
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
rect 108 177 138 199
rect 204 177 234 199
rect 315 177 345 199
rect 455 177 485 199
rect 551 177 581 199
rect 647 177 677 199
rect 108 21 138 47
rect 204 21 234 47
rect 315 21 345 47
rect 455 21 485 47
rect 551 21 581 47
rect 647 21 677 47
<< polycont >>
rect 106 215 140 249
rect 202 215 236 249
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
rect 154 479 188 527
rect 597 479 631 527
rect 47 445 63 479
rect 97 445 113 479
rect 47 411 113 445
rect 47 377 63 411
rect 97 377 113 411
rect 47 343 113 377
rect 154 411 188 445
rect 154 361 188 377
rect 249 445 265 479
rect 299 445 315 479
rect 249 411 315 445
rect 249 377 265 411
rect 299 377 315 411
rect 47 309 63 343
rect 97 309 113 343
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
rect 106 249 140 265
rect 106 199 140 215
rect 202 249 247 265
rect 236 215 247 249
rect 202 199 247 215
rect 305 249 347 265
rect 305 215 313 249
rect 305 199 347 215
rect 47 59 63 161
rect 97 59 113 161
rect 245 127 279 143
rect 154 93 188 109
rect 245 77 279 93
rect 154 17 188 59
rect 313 51 347 199
rect 383 161 417 309
rect 453 249 487 265
rect 453 199 487 215
rect 549 249 583 265
rect 549 199 583 215
rect 645 249 679 265
rect 645 199 679 215
rect 717 161 751 309
rect 701 127 717 161
rect 751 127 767 161
rect 597 93 631 109
rect 701 93 767 127
rect 701 59 717 93
rect 751 59 767 93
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
rect 63 377 97 411
rect 265 377 299 411
rect 106 215 140 249
rect 202 215 236 249
rect 63 93 97 127
rect 245 93 279 127
rect 453 215 487 249
rect 549 215 583 249
rect 645 215 679 249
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
rect 51 411 311 417
rect 51 377 63 411
rect 97 377 265 411
rect 299 377 311 411
rect 51 371 311 377
rect 94 283 595 317
rect 94 249 152 283
rect 94 215 106 249
rect 140 215 152 249
rect 94 209 152 215
rect 190 249 499 255
rect 190 215 202 249
rect 236 215 453 249
rect 487 215 499 249
rect 190 209 499 215
rect 537 249 595 283
rect 537 215 549 249
rect 583 215 595 249
rect 537 209 595 215
rect 639 249 685 261
rect 639 215 645 249
rect 679 215 685 249
rect 639 133 685 215
rect 51 127 291 133
rect 51 93 63 127
rect 97 93 245 127
rect 279 93 291 127
rect 51 87 291 93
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
rlabel locali 106 249 140 255 0 A
port 1 nsew signal input
rlabel locali 202 249 236 255 0 B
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
