magic
tech sky130A
timestamp 1797718401
<< locali >>
rect 10 130 44 147
rect 60 130 94 147
<< metal1 >>
rect 0 -24 138 24
rect 0 248 138 296
<< labels >>
flabel locali 10 130 27 147 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 60 130 77 147 0 FreeSans 340 0 0 0 Y
port 6 nsew signal output
rlabel locali s 77 130 94 147 0 Y
port 6 nsew
flabel nwell s 14 264 32 280 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 14 -9 32 9 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel metal1 s 14 -9 32 9 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 s 0 -24 138 24 1 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 s 0 248 138 296 1 VPWR
port 5 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 labels
rlabel poly 30 100 45 115 0 inside
<< properties >>
string FIXED_BBOX 0 0 138 272
<< end >>
