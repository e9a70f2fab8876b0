package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc layout_text {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    lsearch -all -inline -not -glob $lines {timestamp *}
}

# the rule table and one cell's drawing scripts in a scratch tree
proc copy_cell {folder cell} {
    global root
    set copy [makeDirectory $folder]
    file mkdir [file join $copy cells $cell]
    file copy [file join $root rules] $copy
    file copy [file join $root cells draw.tcl] [file join $root cells paint.tcl] [file join $copy cells]
    file copy [file join $root cells $cell draw.tcl] [file join $copy cells $cell]
    return $copy
}

proc draw {copy cell} {
    global magicrc
    exec magic -dnull -noconsole -rcfile $magicrc [file join $copy cells $cell draw.tcl] </dev/null >/dev/null 2>@1
}

# each committed .mag is what its drawing script paints
foreach cell {inv_1 conb_1 tap_1 fill_1 maj3_1 dicelatch_1} {
    test cells-drawn-$cell "uxret_hd__$cell.mag matches its drawing script" -setup {
        set copy [copy_cell drawn_$cell $cell]
    } -body {
        draw $copy $cell
        expr {[layout_text [file join $copy cells $cell uxret_hd__$cell.mag]]
              eq [layout_text [file join $root cells $cell uxret_hd__$cell.mag]]}
    } -cleanup {
        removeDirectory drawn_$cell
    } -result 1
}

# each reference cell drawn on the 4.07 um row is what its script paints
foreach cell {plainlatch} {
    test cells-drawn-twin-$cell "uxret_cmp__$cell.mag matches its drawing script" -setup {
        set copy [makeDirectory drawn_twin_$cell]
        file mkdir [file join $copy twins $cell] [file join $copy cells]
        file copy [file join $root rules] $copy
        file copy [file join $root cells paint.tcl] [file join $copy cells]
        file copy [file join $root twins draw.tcl] [file join $copy twins]
        file copy [file join $root twins $cell draw.tcl] [file join $copy twins $cell]
    } -body {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $copy twins $cell draw.tcl] </dev/null >/dev/null 2>@1
        expr {[layout_text [file join $copy twins $cell uxret_cmp__$cell.mag]]
              eq [layout_text [file join $root twins $cell uxret_cmp__$cell.mag]]}
    } -cleanup {
        removeDirectory drawn_twin_$cell
    } -result 1
}

# The old .mag lies beside the script here, as it does in the tree, so a
# drawing that loads it instead of starting empty keeps the dropped hint.
test cells-redraw-hint {a hint dropped from the drawing script is gone from the redrawn .mag} -setup {
    set copy [copy_cell redraw inv_1]
    file copy [file join $root cells inv_1 uxret_hd__inv_1.mag] [file join $copy cells inv_1]
    set script [file join $copy cells draw.tcl]
    set handle [open $script]
    set text [read $handle]
    close $handle
    if {[regsub -line {^\s*HVTP .*$\n} $text "" text] != 1} {
        error "cells/draw.tcl has no HVTP band to drop"
    }
    set handle [open $script w]
    puts -nonewline $handle $text
    close $handle
} -body {
    draw $copy inv_1
    lsearch -all -inline [layout_text [file join $copy cells inv_1 uxret_hd__inv_1.mag]] {string MASKHINTS_*}
} -cleanup {
    removeDirectory redraw
} -result {{string MASKHINTS_NPC 0 195 276 269} {string MASKHINTS_NSDM 0 -38 276 203} {string MASKHINTS_PSDM 0 271 276 582}}

cleanupTests
