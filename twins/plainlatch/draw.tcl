source [file join [file dirname [file normalize [info script]]] .. draw.tcl]
set width [begin uxret_cmp__plainlatch 8]

# One N row holds D, A1, Q, N1, VGND, N2, Q_N, A2 and D_N, and the P row
# above it Q, P1, VPWR, P2 and Q_N. Columns are 0.78 um apart, a 0.5 um
# gate with a contact and licon.11 on each side.
set pitch 0.78
set first 0.33
foreach name {d q vgnd q_n d_n} i {0 1 2 3 4} {
    set column($name) [expr {$first + $i * $pitch}]
}
foreach name {gate_d q_n q gate_d_n} i {0 1 2 3} {
    set gate($name) [expr {$first + ($i + 0.5) * $pitch}]
}
proc span {centre half} {
    list [expr {$centre - $half}] [expr {$centre + $half}]
}

# n devices, W 0.615 um
rect mvndiff 0.185 0.92 3.595 1.535
foreach name {gate_d q_n q gate_d_n} {
    lassign [span $gate($name) 0.25] x1 x2
    rect mvnmos $x1 0.92 $x2 1.535
}

# p devices, W 0.42 um at the top of their band
rect mvpdiff 0.965 2.85 2.815 3.27
foreach name {q_n q} {
    lassign [span $gate($name) 0.25] x1 x2
    rect mvpmos $x1 2.85 $x2 3.27
}

# gates
# The access gates meet in a poly strip below the N row, 0.21 um below the
# end caps of the storage gates, so GATE needs no metal.
foreach name {q_n q} {
    lassign [span $gate($name) 0.25] x1 x2
    rect poly $x1 0.79 $x2 0.92
    rect poly $x1 1.535 $x2 2.85
    rect poly $x1 3.27 $x2 3.40
}
lassign [span $gate(gate_d) 0.25] x1 x2
rect poly $x1 0.43 $x2 0.92
rect poly $x1 1.535 $x2 1.96
lassign [span $gate(gate_d_n) 0.25] x1 x2
rect poly $x1 0.43 $x2 0.92
rect poly $x1 1.535 $x2 1.665
rect poly [expr {$gate(gate_d) - 0.25}] 0.43 [expr {$gate(gate_d_n) + 0.25}] 0.58

# poly contacts
# Q_N's contact sits at the top of the window and Q's at the bottom, so that
# the two cross-coupling wires pass each other 0.17 um apart.
foreach {name y1 y2} {gate_d 1.74 1.91 q 1.74 1.91 q_n 1.905 2.075} {
    lassign [span $gate($name) 0.085] x1 x2
    rect polycont $x1 $y1 $x2 $y2
}

# diffusion contacts
foreach name {d q q_n d_n} {
    lassign [span $column($name) 0.085] x1 x2
    rect mvndiffc $x1 0.97 $x2 1.14
    rect mvndiffc $x1 1.31 $x2 1.48
}
lassign [span $column(vgnd) 0.085] x1 x2
rect mvndiffc $x1 0.96 $x2 1.13
foreach name {q vgnd q_n} {
    lassign [span $column($name) 0.085] x1 x2
    rect mvpdiffc $x1 2.89 $x2 3.06
}

# supplies
lassign [span $column(vgnd) 0.085] x1 x2
rect locali $x1 -0.085 $x2 1.13
rect locali $x1 2.81 $x2 4.155
lassign [span $column(vgnd) 0.165] x1 x2
rect locali $x1 0.96 $x2 1.13

# D and D_N
lassign [span $column(d) 0.085] x1 x2
rect locali $x1 0.89 $x2 1.75
rect locali 0.155 1.58 $x2 1.75
lassign [span $column(d_n) 0.085] x1 x2
rect locali $x1 0.89 $x2 1.75
rect locali $x1 1.58 3.685 1.75

# GATE
lassign [span $gate(gate_d) 0.085] x1 x2
rect locali $x1 1.58 $x2 1.99

# Q, to the gates of N2 and P2
lassign [span $column(q) 0.085] x1 x2
rect locali $x1 0.89 $x2 3.14
rect locali $x1 2.69 1.285 2.86
lassign [span $gate(q) 0.085] x3 x4
rect locali $x1 1.31 $x4 1.48
rect locali $x3 1.31 $x4 1.99

# Q_N, to the gates of N1 and P1
lassign [span $column(q_n) 0.085] x1 x2
rect locali $x1 0.89 $x2 3.14
rect locali 2.555 2.32 $x2 2.49
lassign [span $gate(q_n) 0.085] x3 x4
rect locali $x3 1.825 $x4 2.33
rect locali $x3 2.16 $x2 2.33

# pins on track crossings, in the order of the schematic's ports
track_pin D 0 4 1 input
track_pin D_N 7 4 2 input
track_pin GATE 1 4 3 input
track_pin Q 2 7 4 output
track_pin Q_N 5 6 5 output
supply_pins $width {VGND 6 VNB 7 VPB 8 VPWR 9}

finish uxret_cmp__plainlatch 8 twins/plainlatch/draw.tcl
quit -noprompt
