source [file join [file dirname [file normalize [info script]]] .. draw.tcl]
set width [begin uxret_hd__fill_1 1]
supply_pins $width {VGND 1 VNB 2 VPB 3 VPWR 4}

finish uxret_hd__fill_1 1 {CORE SPACER} cells/fill_1/draw.tcl {
    NSDM -0.19 1.015
    PSDM 1.355 2.91
    HVTP 1.25 2.72
}
quit -noprompt
