magic
tech sky130A
magscale 1 2
timestamp 1797718405
<< nwell >>
rect -38 261 130 582
<< pwell >>
rect 0 0 92 261
<< psubdiff >>
rect 29 124 63 168
rect 29 66 63 90
<< nsubdiff >>
rect 29 454 63 480
rect 29 306 63 420
<< psubdiffcont >>
rect 29 90 63 124
<< nsubdiffcont >>
rect 29 420 63 454
<< locali >>
rect 0 527 29 561
rect 63 527 92 561
rect 29 454 63 527
rect 29 404 63 420
rect 29 124 63 140
rect 29 17 63 90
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
rlabel metal1 0 496 92 592 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string drawing_script cells/tap_1/draw.tcl
string FIXED_BBOX 0 0 92 544
string LEFclass CORE WELLTAP
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 92 544
string MASKHINTS_NSDM 0 279 92 506 0 -38 92 38
string MASKHINTS_PSDM 0 506 92 582 0 38 92 195
<< end >>
