source [file join [file dirname [file normalize [info script]]] .. draw.tcl]
set width [begin uxret_hd__inv_1 3]

# n device
rect ndiff 0.36 0.235 1.04 0.885
rect nmos 0.625 0.235 0.775 0.885
foreach y {0.295 0.635} {
    rect ndc 0.40 $y 0.57 [expr {$y + 0.17}]
    rect ndc 0.83 $y 1.00 [expr {$y + 0.17}]
}

# p device
rect pdiff 0.36 1.485 1.04 2.485
rect pmoshvt 0.625 1.485 0.775 2.485
foreach y {1.545 1.885 2.225} {
    rect pdc 0.40 $y 0.57 [expr {$y + 0.17}]
    rect pdc 0.83 $y 1.00 [expr {$y + 0.17}]
}

# gate and input contact
rect poly 0.625 0.105 0.775 0.235
rect poly 0.625 0.885 0.775 1.485
rect poly 0.625 2.485 0.775 2.615
rect poly 0.25 0.995 0.625 1.325
rect polycont 0.30 1.075 0.47 1.245

# local interconnect
rect li1 0.40 -0.085 0.57 0.885
rect li1 0.40 1.465 0.57 2.805
rect li1 0.75 0.295 1.235 2.395
rect li1 0.145 1.055 0.55 1.295

pin A li1 0.145 1.105 0.315 1.275 1 input signal
supply_pins $width {VGND 2 VNB 3 VPB 4 VPWR 5}
pin Y li1 1.065 1.105 1.235 1.275 6 output signal

finish uxret_hd__inv_1 3 CORE cells/inv_1/draw.tcl
quit -noprompt
