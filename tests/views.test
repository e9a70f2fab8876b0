package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc write_views {mag out {schematic ""}} {
    global root magicrc
    if {$schematic eq ""} { set schematic [file join $root cells inv_1 uxret_hd__inv_1.spice] }
    set ::env(CELL) uxret_hd__inv_1
    set ::env(MAG) $mag
    set ::env(SCHEMATIC) $schematic
    set ::env(OUT) $out
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root views write.tcl] </dev/null 2>@1
    } output]
    list $status [lsearch -all -inline [split $output \n] views/*]
}

proc views_left {out} {
    glob -nocomplain -directory $out */uxret_hd__inv_1.*
}

test views-good {the source inv_1 gives both views} -setup {
    set out [makeDirectory good]
} -body {
    lassign [write_views [file join $root cells inv_1 uxret_hd__inv_1.mag] $out] status messages
    list $status [lsort [lmap view [views_left $out] {file tail $view}]]
} -cleanup {
    removeDirectory good
} -result {0 {uxret_hd__inv_1.gds uxret_hd__inv_1.lef}}

test views-missing {a missing layout stops with its name} -setup {
    set out [makeDirectory missing]
} -body {
    write_views [file join $root tests cases views nothere uxret_hd__inv_1.mag] $out
} -cleanup {
    removeDirectory missing
} -match glob -result {1 {{views/write.tcl: */nothere/uxret_hd__inv_1.mag: cannot read it}}}

test views-label {a port without a label stops the build and leaves no view} -setup {
    set out [makeDirectory label]
    file mkdir [file join $out gds]
    close [open [file join $out gds uxret_hd__inv_1.gds] w]
} -body {
    lassign [write_views [file join $root tests cases views missing_label uxret_hd__inv_1.mag] $out] status messages
    list $status $messages [views_left $out]
} -cleanup {
    removeDirectory label
} -match glob -result {1 {{views/write.tcl: */missing_label/uxret_hd__inv_1.mag: no port label for A}} {}}

test views-garbled {a cut-off layout is refused} -setup {
    set out [makeDirectory garbled]
} -body {
    write_views [file join $root tests cases views garbled uxret_hd__inv_1.mag] $out
} -cleanup {
    removeDirectory garbled
} -match glob -result {1 {{views/write.tcl: */garbled/uxret_hd__inv_1.mag: not a whole sky130A layout}}}

test views-schematic {a schematic without the cell is refused} -setup {
    set out [makeDirectory schematic]
    set other [makeFile "* empty\n.subckt other A Y\n.ends\n" other.spice]
} -body {
    write_views [file join $root cells inv_1 uxret_hd__inv_1.mag] $out $other
} -cleanup {
    removeDirectory schematic
    removeFile other.spice
} -match glob -result {1 {{views/write.tcl: */other.spice: no .subckt uxret_hd__inv_1}}}

# classes from the layout properties
foreach {cell class} {inv_1 CORE conb_1 CORE tap_1 {CORE WELLTAP} fill_1 {CORE SPACER}} {
    test views-class-$cell "uxret_hd__$cell has LEF class $class" -body {
        set handle [open [file join $root build hd lef uxret_hd__$cell.lef]]
        set text [read $handle]
        close $handle
        list [regexp -line -inline {^\s*CLASS .*;} $text] [regexp -line -inline {^\s*SITE .*;} $text]
    } -result [list [list "  CLASS $class ;"] [list "  SITE unithd ;"]]
}

cleanupTests
