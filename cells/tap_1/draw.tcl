source [file join [file dirname [file normalize [info script]]] .. draw.tcl]
set width [begin uxret_hd__tap_1 1]

# p tap to VGND
rect psd 0.145 0.33 0.315 0.84
rect psc 0.145 0.45 0.315 0.62
rect li1 0.145 -0.085 0.315 0.70

# n tap to VPWR
rect nsd 0.145 1.53 0.315 2.40
rect nsc 0.145 2.10 0.315 2.27
rect li1 0.145 2.02 0.315 2.805

supply_pins $width {VGND 1 VPWR 2}

# a tap carries its own implants, so its bands differ from a logic cell's
finish uxret_hd__tap_1 1 {CORE WELLTAP} cells/tap_1/draw.tcl {
    NSDM -0.19 0.19
    PSDM 0.19 0.975
    NSDM 1.395 2.53
    PSDM 2.53 2.91
    HVTP 1.25 2.72
}
quit -noprompt
