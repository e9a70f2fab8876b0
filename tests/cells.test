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

# each committed .mag is what its drawing script paints
foreach cell {inv_1 conb_1 tap_1 fill_1} {
    test cells-drawn-$cell "uxret_hd__$cell.mag matches its drawing script" -setup {
        set copy [makeDirectory drawn_$cell]
        file mkdir [file join $copy cells $cell]
        file copy [file join $root rules] $copy
        file copy [file join $root cells draw.tcl] [file join $copy cells]
        file copy [file join $root cells $cell draw.tcl] [file join $copy cells $cell]
    } -body {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $copy cells $cell draw.tcl] </dev/null >/dev/null 2>@1
        expr {[layout_text [file join $copy cells $cell uxret_hd__$cell.mag]]
              eq [layout_text [file join $root cells $cell uxret_hd__$cell.mag]]}
    } -cleanup {
        removeDirectory drawn_$cell
    } -result 1
}

cleanupTests
