source [file join [file dirname [file normalize [info script]]] .. draw.tcl]
set width [begin uxret_hd__dicelatch_1 15]

# The same-state nodes sit on either side of the long D diffusion (X1 and X3)
# or at the two ends (X4 and X2), and each node's p drain lies away from the
# n drain of the node after it, so every row of the hardening table holds.

# n devices, left to right: A4 N4 N1 A1 | D | A3 N3 N2 A2
rect ndiff 0.135 0.235 6.685 0.885
foreach {x1 x2} {0.40 0.55  1.285 1.435  1.775 1.925  2.33 2.48  4.20 4.35  4.755 4.905  5.715 5.865  6.27 6.42} {
    rect nmos $x1 0.235 $x2 0.885
}
# Every licon has 0.08 um of li1 past two opposite sides (li.5), so a strap
# that stops in the row takes one contact and the rising lanes take two.
foreach x {0.175 1.52 3.365 5.22 6.475} {
    rect ndc $x 0.335 [expr {$x + 0.17}] 0.505
}
foreach x {0.605 2.105 4.405 6.045} {
    rect ndc $x 0.335 [expr {$x + 0.17}] 0.505
    rect ndc $x 0.675 [expr {$x + 0.17}] 0.845
}

# p devices: P2 P1 on the left, P3 P4 on the right
rect pdiff 0.905 2.065 2.315 2.485
rect pdiff 4.365 2.065 6.26 2.485
foreach {x1 x2} {1.285 1.435  1.90 2.05  5.175 5.325  5.715 5.865} {
    rect pmoshvt $x1 2.065 $x2 2.485
}
foreach x {0.945 1.58 2.105 4.405 5.435 6.05} {
    rect pdc $x 2.205 [expr {$x + 0.17}] 2.375
    rect li1 [expr {$x - 0.08}] 2.205 [expr {$x + 0.25}] 2.375
}

# X1 and X3 gates run straight from the n row to the p row
foreach {x1 x2} {1.285 1.435  5.715 5.865} {
    rect poly $x1 0.105 $x2 0.235
    rect poly $x1 0.885 $x2 2.065
    rect poly $x1 2.485 $x2 2.615
}

# X4 gate: P1 joins N3 along the track above the contact row
rect poly 1.90 1.535 2.05 2.065
rect poly 1.90 2.485 2.05 2.615
rect poly 1.90 1.535 4.905 1.685
rect poly 4.755 0.105 4.905 0.235
rect poly 4.755 0.885 4.905 1.685

# A4, N1, A1, A3 and A2 end in the contact row
foreach {x1 x2} {0.40 0.55  1.775 1.925  2.33 2.48  4.20 4.35  6.27 6.42} {
    rect poly $x1 0.105 $x2 0.235
    rect poly $x1 0.885 $x2 0.995
}

# access gates A1 and A3 share one strip over D
rect poly 2.33 0.995 4.35 1.325

# P3 drops to its own pad beside N3
rect poly 5.175 2.485 5.325 2.615
rect poly 5.175 0.995 5.325 2.065
rect poly 5.175 0.995 5.445 1.325

# pads on the A4, X1, N1, X4, X3 and A2 gates
foreach {x1 x2} {0.105 0.55  1.235 1.505  1.715 1.985  4.695 4.965  5.655 5.925  6.27 6.61} {
    rect poly $x1 0.995 $x2 1.325
}

# poly contacts, all in the row of the NPC band
foreach x {0.155 1.285 1.765 2.905 4.745 5.225 5.705 6.39} {
    rect polycont $x 1.075 [expr {$x + 0.17}] 1.245
}

# n row straps: D_N at both ends, D in the middle, VGND down to the rail
foreach x {0.175 3.365 6.475} {
    rect li1 $x 0.255 [expr {$x + 0.17}] 0.60
}
rect li1 0.145 0.255 0.345 0.60
rect li1 1.52 -0.085 1.69 0.60
rect li1 5.22 -0.085 5.39 0.60

# p row straps: VPWR up to the rail
rect li1 1.58 2.205 1.75 2.805
rect li1 5.435 2.205 5.605 2.805

# X1: n drain straight up to its p drain, and across to the X1 gate pad
rect li1 2.105 0.255 2.275 2.375
rect li1 1.285 0.995 1.455 1.665
rect li1 1.285 1.495 2.275 1.665

# X3: the same on the right, one level higher to clear the X4 gate pad
rect li1 4.405 0.255 4.575 2.375
rect li1 5.705 0.995 5.875 2.035
rect li1 4.405 1.865 5.875 2.035
rect li1 5.205 1.785 5.375 2.035

# X4: n drain, gate pad and p drain, joined on metal1 at the lower channel level
rect li1 0.605 0.255 0.775 1.665
rect li1 4.745 0.995 4.915 1.665
rect li1 6.05 1.495 6.22 2.375

# X2: p drain, gate pads and n drain, joined on metal1 along the contact row
rect li1 0.945 1.075 1.115 2.375
rect li1 1.765 0.995 1.935 1.325
rect li1 5.225 0.995 5.395 1.325
rect li1 6.045 0.255 6.215 1.245

# GATE: the three access pads, joined on metal1 at the upper channel level
foreach x {0.155 2.905 6.39} {
    rect li1 $x 0.995 [expr {$x + 0.17}] 2.035
}

# metal1 tracks
foreach {x1 x2 y1 y2 contacts} {
    0.085 6.705 0.38 0.61 {0.175 6.475}
    0.885 6.275 1.045 1.275 {0.945 1.765 5.225 6.045}
    0.545 6.28 1.465 1.695 {0.605 4.745 6.05}
    0.095 6.62 1.835 2.065 {0.155 2.905 6.39}
} {
    rect metal1 $x1 $y1 $x2 $y2
    foreach x $contacts {
        rect mcon $x [expr {$y1 + 0.03}] [expr {$x + 0.17}] [expr {$y2 - 0.03}]
    }
}

# storage node names for the hardening table
foreach {name x y} {X1 2.105 1.075  X2 6.045 0.675  X3 4.405 1.075  X4 0.605 0.675} {
    box ${x}um ${y}um [expr {$x + 0.17}]um [expr {$y + 0.17}]um
    label $name c li1
}

pin D li1 3.365 0.425 3.535 0.595 1 input signal
pin D_N li1 0.145 0.425 0.315 0.595 2 input signal
pin GATE li1 2.905 1.105 3.075 1.275 3 input signal
pin Q li1 5.205 1.785 5.375 1.955 4 output signal
pin Q_N li1 0.605 1.105 0.775 1.275 5 output signal
supply_pins $width {VGND 6 VNB 7 VPB 8 VPWR 9}

finish uxret_hd__dicelatch_1 15 CORE cells/dicelatch_1/draw.tcl
quit -noprompt
