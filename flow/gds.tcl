# run as: magic -dnull -noconsole -rcfile MAGICRC flow/gds.tcl, with BLOCK_OUT and PDK_ROOT set

set root [file dirname [file dirname [file normalize [info script]]]]
set design tmr_reg8
set library uxret_hv
set cells {inv_1 conb_1 tap_1 fill_1 maj3_1 dicelatch_1}

proc fail {message} {
    puts stderr "flow/gds.tcl: $message"
    exit 1
}

# a Tcl error inside Magic does not stop it, so the whole run is one catch
proc main {} {
    global root design library cells
    set out $::env(BLOCK_OUT)
    set tech_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set def [file join $out $design.def]
    foreach path [list $tech_lef $def] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }

    # The cells keep the very GDS that signoff judged: read only, they are
    # written back as read, not redrawn from Magic's own layers.
    gds readonly true
    gds rescale false
    foreach cell $cells {
        set gds [file join $root build hv gds ${library}__$cell.gds]
        if {![file readable $gds]} {
            error "$gds is missing"
        }
        gds read $gds
    }

    # the kit's vias, then the placed and routed block
    lef read $tech_lef
    def read $def
    load $design
    select top cell
    set missing {}
    foreach cell $cells {
        if {[lsearch -exact [cellname list children $design] ${library}__$cell] < 0} {
            lappend missing ${library}__$cell
        }
    }
    if {[llength $missing]} {
        error "$def places no [join $missing {, }]"
    }
    gds write [file join $out $design.gds]
}

if {[catch main message]} {
    fail $message
}
quit -noprompt
