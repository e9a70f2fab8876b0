# run as: magic -dnull -noconsole -rcfile <sky130A.magicrc> retarget/row.tcl
# with CELLS (target cell names, left to right, each NAME or NAME:h for one
# mirrored left to right) and MAG (their folders) in the environment

proc fail {message} {
    puts stderr "retarget/row.tcl: $message"
    exit 1
}

foreach name {CELLS MAG} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

proc width_of {folders name} {
    foreach folder $folders {
        set path [file join $folder $name.mag]
        if {[file readable $path]} {
            break
        }
    }
    if {![file readable $path]} {
        fail "$name.mag: in none of [join $folders {, }]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) \d+$} $text -> width]} {
        fail "$path: no FIXED_BBOX"
    }
    return $width
}

# The cells abut in a row cell of their own, which Magic checks as a
# hierarchy, so every mask hint of every cell takes part.
proc main {} {
    set folders $::env(MAG)
    path search [concat $folders [path search]]
    set row row
    cellname create $row
    load $row
    set x 0
    foreach entry $::env(CELLS) {
        lassign [split $entry :] name orientation
        if {$orientation ni {"" h}} {
            fail "$entry: an orientation other than h"
        }
        set width [width_of $folders $name]
        box ${x}i 0 ${x}i 0
        getcell $name {*}$orientation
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
