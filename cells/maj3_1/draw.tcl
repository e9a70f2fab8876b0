source [file join [file dirname [file normalize [info script]]] .. draw.tcl]
set width [begin uxret_hd__maj3_1 9]

# Gates from left to right: A B C B A of the mirror, then the output
# inverter. Both stacks share the one order, and the inverter takes its
# source from the mirror's last rail region.
set gates {0.54 1.02 1.575 2.275 2.755 3.235}

# n diffusion
rect ndiff 0.275 0.235 3.795 0.885
foreach x $gates {
    rect nmos $x 0.235 [expr {$x + 0.15}] 0.885
}

# p diffusion
rect pdiff 0.275 1.485 3.795 2.485
foreach x $gates {
    rect pmoshvt $x 1.485 [expr {$x + 0.15}] 2.485
}

# The rail regions carry one n contact and two p contacts, so that their li1
# ends 0.17 um from the poly contact pads beside them (li.3).
foreach x {0.77 2.985} {
    rect ndc $x 0.295 [expr {$x + 0.17}] 0.465
    rect li1 $x -0.085 [expr {$x + 0.17}] 0.545
    foreach y {1.885 2.225} {
        rect pdc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
    rect li1 $x 1.805 [expr {$x + 0.17}] 2.805
}

# Shared and output regions: li1 is 0.33 um wide over their contacts, so it
# encloses them by 0.08 um across (li.5) and ends flush in y, clear of the
# rail li1 and of the poly contact pads.
foreach x {0.315 3.585} {
    foreach y {0.295 0.635} {
        rect ndc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
    rect li1 [expr {$x - 0.08}] 0.295 [expr {$x + 0.25}] 0.805
}
foreach x {0.315 1.325 1.915 3.585} {
    foreach y {1.545 1.885 2.225} {
        rect pdc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
    rect li1 [expr {$x - 0.08}] 1.545 [expr {$x + 0.25}] 2.395
}

rect ndc 1.225 0.465 1.395 0.635
rect li1 1.225 0.385 1.395 0.715
rect ndc 1.915 0.635 2.085 0.805
rect li1 1.915 0.465 2.085 0.885
rect li1 1.565 0.255 1.735 0.995

# Y_N and Y cross between the stacks
rect li1 1.915 0.805 2.085 1.545
rect li1 3.585 0.805 3.755 1.545
rect li1 3.365 1.545 3.585 2.395

# gates and their contacts
foreach x $gates {
    rect poly $x 0.105 [expr {$x + 0.15}] 0.235
    rect poly $x 0.885 [expr {$x + 0.15}] 1.485
    rect poly $x 2.485 [expr {$x + 0.15}] 2.615
    set contact [expr {$x - 0.01}]
    rect poly [expr {$contact - 0.05}] 0.995 [expr {$contact + 0.22}] 1.325
    rect polycont $contact 1.075 [expr {$contact + 0.17}] 1.245
    rect li1 $contact 0.995 [expr {$contact + 0.17}] 1.325
}

# pin reach for B and C
rect li1 1.18 0.995 1.235 1.325
rect li1 1.525 0.995 1.565 1.325

# contacts to met1
foreach x {0.53 1.01 2.265 2.745 3.225} {
    rect mcon $x 1.075 [expr {$x + 0.17}] 1.245
}
foreach x {0.315 1.225 1.915} {
    rect mcon $x 0.465 [expr {$x + 0.17}] 0.635
}
foreach x {0.315 1.325} {
    rect mcon $x 1.885 [expr {$x + 0.17}] 2.055
}

# shared pull-down and pull-up nodes
rect metal1 0.255 0.435 1.455 0.665
rect metal1 0.255 1.855 1.555 2.085

# A over B
rect metal1 0.95 1.045 2.495 1.275
rect metal1 0.47 1.045 0.76 1.585
rect metal1 2.685 1.045 2.975 1.585
rect metal1 0.47 1.415 2.975 1.585

# Y_N to the inverter gate
rect metal1 1.855 0.435 3.425 0.665
rect metal1 3.195 0.435 3.425 1.305

box 1.915um 0.805um 2.085um 0.975um
label Y_N c li1

pin A li1 0.53 1.105 0.70 1.275 1 input signal
pin B li1 1.01 1.105 1.18 1.275 2 input signal
pin C li1 1.525 1.105 1.695 1.275 3 input signal
supply_pins $width {VGND 4 VNB 5 VPB 6 VPWR 7}
pin Y li1 3.365 1.785 3.535 1.955 8 output signal

finish uxret_hd__maj3_1 9 CORE cells/maj3_1/draw.tcl
quit -noprompt
