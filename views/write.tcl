# run as: magic -dnull -noconsole -rcfile <sky130A.magicrc> views/write.tcl
# with CELL, MAG (the layout), SCHEMATIC and OUT (the view folder) in the environment

proc fail {message} {
    puts stderr "views/write.tcl: $message"
    exit 1
}

foreach name {CELL MAG SCHEMATIC OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set cell $::env(CELL)
set mag $::env(MAG)
set schematic $::env(SCHEMATIC)
set out $::env(OUT)

# an old view must not outlive a failed build
set views [list [file join $out gds $cell.gds] [file join $out lef $cell.lef]]
file delete -force {*}$views {*}[lmap view $views {string cat $view .part}]

foreach file [list $mag $schematic] {
    if {![file readable $file]} { fail "$file: cannot read it" }
}

# ports from the schematic
set ports {}
set handle [open $schematic]
foreach line [split [read $handle] \n] {
    if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $cell} {
        set ports [lrange $line 2 end]
    }
}
close $handle
if {$ports eq ""} { fail "$schematic: no .subckt $cell" }

# every port needs its label before any view is written
set labelled {}
set handle [open $mag]
set text [read $handle]
close $handle
if {![string match "magic\ntech sky130A\n*" $text] || ![string match "*<< end >>*" $text]} {
    fail "$mag: not a whole sky130A layout"
}
set last ""
foreach line [split $text \n] {
    if {[regexp {^port \d+} $line] && $last ne ""} { lappend labelled [lindex $last end] }
    set last [expr {[regexp {^[rf]label } $line] ? $line : ""}]
}
set missing {}
foreach port $ports {
    if {$port ni $labelled} { lappend missing $port }
}
if {$missing ne ""} {
    fail "$mag: no port label for [join $missing {, }]"
}

path search [concat [file dirname [file normalize $mag]] [path search]]
load [file rootname [file tail $mag]] -dereference
if {[cellname list self] ne $cell} {
    fail "$mag holds [cellname list self], not $cell"
}

file mkdir [file join $out gds] [file join $out lef]
select top cell
gds write [file join $out gds $cell.gds.part]
lef write [file join $out lef $cell.lef.part]
file rename -force [file join $out gds $cell.gds.part] [file join $out gds $cell.gds]
file rename -force [file join $out lef $cell.lef.part] [file join $out lef $cell.lef]
quit -noprompt
