magic
tech sky130A
magscale 1 2
timestamp 1797718406
<< nwell >>
rect -38 261 130 582
<< pwell >>
rect 0 0 92 261
<< locali >>
rect 0 527 29 561
rect 63 527 92 561
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 527 63 561
rect 29 -17 63 17
<< metal1 >>
rect 0 561 92 592
rect 0 527 29 561
rect 63 527 92 561
rect 0 496 92 527
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
rlabel metal1 0 -48 92 48 0 VGND
port 1 nsew ground bidirectional
rlabel pwell 29 100 63 134 0 VNB
port 2 nsew ground bidirectional
rlabel nwell 29 400 63 434 0 VPB
port 3 nsew power bidirectional
rlabel metal1 0 496 92 592 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string drawing_script cells/fill_1/draw.tcl
string FIXED_BBOX 0 0 92 544
string LEFclass CORE SPACER
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 92 544
string MASKHINTS_NSDM 0 -38 92 203
string MASKHINTS_PSDM 0 271 92 582
<< end >>
