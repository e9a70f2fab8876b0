magic
tech sky130A
magscale 1 2
timestamp 1797803165
<< nwell >>
rect -36 396 804 853
<< pwell >>
rect 0 0 768 396
<< mvnmos >>
rect 94 184 194 307
rect 250 184 350 307
rect 406 184 506 307
rect 562 184 662 307
<< mvpmos >>
rect 250 570 350 654
rect 406 570 506 654
<< mvndiff >>
rect 37 296 94 307
rect 37 262 49 296
rect 83 262 94 296
rect 37 228 94 262
rect 37 194 49 228
rect 83 194 94 228
rect 37 184 94 194
rect 194 296 250 307
rect 194 262 205 296
rect 239 262 250 296
rect 194 228 250 262
rect 194 194 205 228
rect 239 194 250 228
rect 194 184 250 194
rect 350 226 406 307
rect 350 192 361 226
rect 395 192 406 226
rect 350 184 406 192
rect 506 296 562 307
rect 506 262 517 296
rect 551 262 562 296
rect 506 228 562 262
rect 506 194 517 228
rect 551 194 562 228
rect 506 184 562 194
rect 662 296 719 307
rect 662 262 673 296
rect 707 262 719 296
rect 662 228 719 262
rect 662 194 673 228
rect 707 194 719 228
rect 662 184 719 194
<< mvpdiff >>
rect 193 612 250 654
rect 193 578 205 612
rect 239 578 250 612
rect 193 570 250 578
rect 350 612 406 654
rect 350 578 361 612
rect 395 578 406 612
rect 350 570 406 578
rect 506 612 563 654
rect 506 578 517 612
rect 551 578 563 612
rect 506 570 563 578
<< mvndiffc >>
rect 49 262 83 296
rect 49 194 83 228
rect 205 262 239 296
rect 205 194 239 228
rect 361 192 395 226
rect 517 262 551 296
rect 517 194 551 228
rect 673 262 707 296
rect 673 194 707 228
<< mvpdiffc >>
rect 205 578 239 612
rect 361 578 395 612
rect 517 578 551 612
<< poly >>
rect 250 654 350 680
rect 406 654 506 680
rect 250 415 350 570
rect 94 382 194 392
rect 94 348 127 382
rect 161 348 194 382
rect 94 307 194 348
rect 250 381 283 415
rect 317 381 350 415
rect 250 307 350 381
rect 406 382 506 570
rect 406 348 439 382
rect 473 348 506 382
rect 406 307 506 348
rect 562 307 662 333
rect 94 116 194 184
rect 250 158 350 184
rect 406 158 506 184
rect 562 116 662 184
rect 94 86 662 116
<< polycont >>
rect 127 348 161 382
rect 283 381 317 415
rect 439 348 473 382
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
rect 205 612 239 628
rect 205 572 239 578
rect 361 612 395 797
rect 205 538 257 572
rect 361 562 395 578
rect 517 612 551 628
rect 127 382 161 398
rect 31 316 83 350
rect 127 316 161 348
rect 49 296 83 316
rect 49 228 83 262
rect 49 178 83 194
rect 205 296 239 538
rect 517 498 551 578
rect 511 466 551 498
rect 283 432 551 466
rect 283 415 317 432
rect 283 365 317 381
rect 439 382 473 398
rect 439 296 473 348
rect 239 262 473 296
rect 517 296 551 432
rect 205 228 239 262
rect 517 228 551 262
rect 205 178 239 194
rect 345 192 361 226
rect 395 192 411 226
rect 361 17 395 192
rect 517 178 551 194
rect 673 316 737 350
rect 673 296 707 316
rect 673 228 707 262
rect 673 178 707 194
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
<< metal1 >>
rect 0 831 768 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
rect 0 766 768 797
rect 0 17 768 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 0 -48 768 -17
<< labels >>
rlabel locali 31 316 65 350 0 D
port 1 nsew signal input
rlabel locali 703 316 737 350 0 D_N
port 2 nsew signal input
rlabel locali 127 316 161 350 0 GATE
port 3 nsew signal input
rlabel locali 223 538 257 572 0 Q
port 4 nsew signal output
rlabel locali 511 464 545 498 0 Q_N
port 5 nsew signal output
rlabel metal1 0 -48 768 48 0 VGND
port 6 nsew ground bidirectional
rlabel pwell 31 181 65 215 0 VNB
port 7 nsew ground bidirectional
rlabel nwell 31 588 65 622 0 VPB
port 8 nsew power bidirectional
rlabel metal1 0 766 768 862 0 VPWR
port 9 nsew power bidirectional
<< properties >>
string drawing_script twins/plainlatch/draw.tcl
string FIXED_BBOX 0 0 768 814
string LEFclass CORE
string LEFsite uxret_hv
string LEFsymmetry X Y
string MASKHINTS_HVI -36 -39 804 853
string MASKHINTS_HVNTM 0 147 768 396
string MASKHINTS_NPC 0 328 768 444
string MASKHINTS_NSDM 0 679 768 814 0 147 768 437
string MASKHINTS_PSDM 0 437 768 679 0 0 768 147
<< end >>
