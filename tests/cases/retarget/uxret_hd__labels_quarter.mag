magic
tech sky130A
magscale 1 4
timestamp 1797718401
<< locali >>
rect 40 520 176 588
rect 240 520 376 588
<< metal1 >>
rect 0 -96 552 96
rect 0 992 552 1184
<< labels >>
flabel locali 40 520 108 588 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 240 520 308 588 0 FreeSans 340 0 0 0 Y
port 6 nsew signal output
rlabel locali s 308 520 376 588 0 Y
port 6 nsew
flabel nwell s 56 1056 128 1120 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 56 -36 128 36 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel metal1 s 56 -36 128 36 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 s 0 -96 552 96 1 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 s 0 992 552 1184 1 VPWR
port 5 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 labels
rlabel poly 120 400 180 460 0 inside
<< properties >>
string FIXED_BBOX 0 0 552 1088
<< end >>
