# run as: magic -dnull -noconsole -rcfile <sky130A.magicrc> retarget/row.tcl
# with CELLS (target cell names, left to right) and MAG (their folder) in the environment

proc fail {message} {
    puts stderr "retarget/row.tcl: $message"
    exit 1
}

foreach name {CELLS MAG} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

proc width_of {path} {
    if {![file readable $path]} {
        fail "$path: cannot read it"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) \d+$} $text -> width]} {
        fail "$path: no FIXED_BBOX"
    }
    return $width
}

# The cells abut in R0 in a row cell of their own, which Magic checks as a
# hierarchy, so every mask hint of every cell takes part.
proc main {} {
    set folder $::env(MAG)
    path search [concat $folder [path search]]
    set row row
    cellname create $row
    load $row
    set x 0
    foreach name $::env(CELLS) {
        set width [width_of [file join $folder $name.mag]]
        box ${x}i 0 ${x}i 0
        getcell $name
        incr x $width
    }

    drc style drc(full)
    select top cell
    drc check
    drc catchup
    # drc list count misses errors that only the whole row makes, so the
    # count is of the places that drc listall gives
    set count 0
    foreach {why boxes} [drc listall why] {
        foreach place $boxes {
            incr count
            puts "row: drc: $why at [lmap value $place {format %.3f [expr {$value * 0.005}]}]"
        }
    }
    puts "row $::env(CELLS): $count Magic DRC errors"
    return $count
}

if {[catch main count]} {
    fail $count
}
if {$count > 0} {
    exit 1
}
quit -noprompt
