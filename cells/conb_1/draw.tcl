source [file join [file dirname [file normalize [info script]]] .. draw.tcl]
set width [begin uxret_hd__conb_1 3]

# n devices: diode-connected tie on the left, LO driver on the right
rect ndiff 0.135 0.235 1.245 0.885
rect nmos 0.40 0.235 0.55 0.885
rect nmos 0.83 0.235 0.98 0.885
foreach y {0.295 0.635} {
    foreach x {0.175 0.605 1.035} {
        rect ndc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}

# p devices: HI driver on the left, diode-connected tie on the right
rect pdiff 0.135 1.485 1.245 2.485
rect pmoshvt 0.40 1.485 0.55 2.485
rect pmoshvt 0.83 1.485 0.98 2.485
foreach y {1.545 1.885 2.225} {
    foreach x {0.175 0.605 1.035} {
        rect pdc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}

# gates and their contacts
foreach x {0.40 0.83} {
    rect poly $x 0.105 [expr {$x + 0.15}] 0.235
    rect poly $x 0.885 [expr {$x + 0.15}] 1.485
    rect poly $x 2.485 [expr {$x + 0.15}] 2.615
}
rect poly 0.125 0.995 0.55 1.325
rect polycont 0.175 1.075 0.345 1.245
rect poly 0.83 0.995 1.255 1.325
rect polycont 1.035 1.075 1.205 1.245

# local interconnect
rect li1 0.095 0.295 0.425 1.245
rect li1 0.095 1.545 0.425 2.395
rect li1 0.605 -0.085 0.775 0.885
rect li1 0.605 1.465 0.775 2.805
rect li1 0.955 0.295 1.285 0.805
rect li1 0.955 1.075 1.285 2.395

# inner nodes, named for the extracted netlist
box 0.175um 0.70um 0.345um 0.87um
label gate_hi c li1
box 1.035um 1.105um 1.205um 1.275um
label gate_lo c li1

supply_pins $width {VGND 1 VNB 2 VPB 3 VPWR 4}
pin HI li1 0.145 1.785 0.315 1.955 5 output signal
pin LO li1 1.065 0.425 1.235 0.595 6 output signal

finish uxret_hd__conb_1 3 CORE cells/conb_1/draw.tcl
quit -noprompt
