magic
tech sky130A
magscale 1 2
timestamp 1797718401
<< locali >>
rect 20 260 88 294
rect 120 260 188 294
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
flabel locali 20 260 54 294 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 120 260 154 294 0 FreeSans 340 0 0 Y
port 6 nsew signal output
rlabel locali s 154 260 188 294 0 Y
port 6 nsew
flabel nwell s 28 528 64 560 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 28 -18 64 18 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel metal1 s 28 -18 64 18 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 276 48 1 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 s 0 496 276 592 1 VPWR
port 5 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 labels
rlabel poly 60 200 90 230 0 inside
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
