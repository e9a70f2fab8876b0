# run as: magic -dnull -noconsole -rcfile <sky130A.magicrc> views/write.tcl
# with CELL, MAG (the layout), SCHEMATIC and OUT (the view folder) in the environment

proc fail {message} {
    puts stderr "views/write.tcl: $message"
    exit 1
}

foreach name {CELL MAG OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set cell $::env(CELL)
set mag $::env(MAG)
set schematic [expr {[info exists ::env(SCHEMATIC)] ? $::env(SCHEMATIC) : ""}]
set out [file normalize $::env(OUT)]

# an old view must not outlive a failed build
set views [list [file join $out gds $cell.gds] [file join $out lef $cell.lef] [file join $out pex $cell.spice]]
file delete -force {*}$views {*}[lmap view $views {string cat $view .part}] [file join $out ext $cell]

foreach file [concat [list $mag] $schematic] {
    if {![file readable $file]} { fail "$file: cannot read it" }
}

# labelled ports of the layout
set handle [open $mag]
set text [read $handle]
close $handle
if {![string match "magic\ntech sky130A\n*" $text] || ![string match "*<< end >>*" $text]} {
    fail "$mag: not a whole sky130A layout"
}
set labelled {}
set last ""
foreach line [split $text \n] {
    if {[regexp {^port \d+} $line] && $last ne ""} { lappend labelled [lindex $last end] }
    set last [expr {[regexp {^[rf]label } $line] ? $line : ""}]
}

# A cell of a user's own may come without a schematic. Its views are then
# written from the layout's own ports, and the log says so.
if {$schematic eq ""} {
    if {$labelled eq ""} { fail "$mag: no port label, and no schematic" }
    puts "views/write.tcl: no schematic for $cell, so its ports are the layout's labels: [join $labelled { }]"
} else {
    set ports {}
    set handle [open $schematic]
    foreach line [split [read $handle] \n] {
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $cell} {
            set ports [lrange $line 2 end]
        }
    }
    close $handle
    if {$ports eq ""} { fail "$schematic: no .subckt $cell" }

    set missing {}
    foreach port $ports {
        if {$port ni $labelled} { lappend missing $port }
    }
    if {$missing ne ""} {
        fail "$mag: no port label for [join $missing {, }]"
    }
}

# a Tcl error inside Magic does not stop it, so the views are written
# under one catch that exits with the error
proc main {} {
    global cell mag out views

    # Magic writes a cell's .ext file beside the .mag it was read from, so
    # the layout is read from a copy in the extraction folder, to keep
    # extraction files out of the source tree.
    set scratch [file join $out ext $cell]
    file mkdir $scratch
    set copy [file join $scratch [file tail $mag]]
    file copy -force $mag $copy
    path search [concat [file dirname [file normalize $mag]] [path search]]
    load [file rootname $copy] -dereference
    if {[cellname list self] ne $cell} {
        fail "$mag holds [cellname list self], not $cell"
    }

    # Extraction comes first, because after gds write Magic extracted no
    # nfet from these cells. ext2spice reads the .ext files from the
    # working folder.
    file mkdir [file join $out gds] [file join $out lef] [file join $out pex]
    cd $scratch
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o [file join $out pex $cell.spice.part]
    if {![file exists [file join $out pex $cell.spice.part]]} {
        fail "$cell: ext2spice wrote no netlist"
    }

    # gds and lef
    select top cell
    gds write [file join $out gds $cell.gds.part]
    lef write [file join $out lef $cell.lef.part]

    foreach view $views {
        file rename -force $view.part $view
    }
}

if {[catch main message]} {
    fail "$mag: $message"
}
quit -noprompt
