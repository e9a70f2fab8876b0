# run as: magic -dnull -noconsole -rcfile <sky130A.magicrc> retarget/retarget.tcl
# with SOURCE (the source .mag) and OUT (the target folder) in the environment

proc fail {message} {
    global flat
    if {[info exists flat]} {
        file delete -force $flat
    }
    puts stderr "retarget: $message"
    exit 1
}

# the source's path once, where a message does not begin with it
proc placed {source message} {
    if {[string match "$source:*" $message]} {
        return $message
    }
    return "$source: $message"
}

foreach name {SOURCE OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set source $::env(SOURCE)
set out $::env(OUT)
set root [file dirname [file dirname [file normalize [info script]]]]

set base [file rootname [file tail $source]]
regsub {^uxret_hd__} $base "" base
set name uxret_hv__$base
set mag [file join $out mag $name.mag]
set report [file join $out mag $name.drc]

# an old cell must not outlive a failed retarget
file delete -force $mag $report

if {[catch {
    source [file join $root rules load.tcl]
    target::load [file join $root rules target.tcl]
    source [file join $root retarget graph.tcl]
    source [file join $root retarget layout.tcl]
} message]} {
    fail $message
}
set hardening [file join [file dirname $source] [file rootname [file tail $source]].hardening.tcl]
if {![file exists $hardening]} {
    set hardening ""
}
# Magic flattens a cell with subcells into OUT/flat, and the reader
# takes that file with the source's outline and properties.
proc flatten_source {source} {
    global out
    set flat [file rootname [file tail $source]]_flat
    addpath [file dirname [file normalize $source]]
    load [file rootname [file normalize $source]]
    flatten $flat

    # Magic reads subcells only as it needs them, and flattens one that it
    # could not read as empty, so each is checked once the flattening has read it.
    set cells [list [file rootname [file tail $source]]]
    while {[llength $cells]} {
        set cells [lassign $cells parent]
        foreach child [cellname list children $parent] {
            if {"available" ni [cellname flags $child]} {
                error "subcell $child of $parent could not be read"
            }
            lappend cells $child
        }
    }
    load $flat
    file mkdir [file join $out flat]
    save [file join $out flat $flat]
    return [file join $out flat $flat.mag]
}

drc off
if {[catch {
    set layout [retarget::read_mag $source]
    if {[llength [dict get $layout uses]]} {
        set flat [flatten_source $source]
        puts "$name: subcells [join [lsort -unique [dict get $layout uses]] {, }] flattened by Magic into [string map [list $root/ ""] [file normalize $flat]]"
        set layout [retarget::flattened $layout [retarget::read_mag $flat]]
    }
    retarget::run $layout $hardening
} message]} {
    fail [placed $source $message]
}
foreach label $retarget::cell(dropped) {
    lassign $label text layer
    puts "$name: label $text on $layer dropped, because it is no port and lies on neither li1 nor metal1"
}

proc um {units} {
    return [retarget::um $units]um
}

proc make_port {port} {
    lassign $port index use direction shape
    port make $index
    port use $use
    port class $direction
    if {$shape ne ""} {
        port shape $shape
    }
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc length {entry} {
    retarget::units [target::get $entry]
}

# a Tcl error inside Magic does not stop it, so the whole painting runs
# under one catch that exits with the error
proc main {} {
    global source out root name mag report
    upvar #0 retarget::cell cell
    set width $cell(width)
    set height $cell(height)

    cellname create $name
    load $name
    drc off

    # template: wells, rails and rail contacts
    set overhang [length nwell.side_overhang]
    set well [length nwell.bottom]
    paint_box nwell -$overhang $well [expr {$width + $overhang}] [expr {$height + [length nwell.top_extension]}]
    paint_box pwell 0 0 $width $well
    set rail [expr {[length rail.width] / 2}]
    set strip [expr {[length mcon.size] / 2}]
    foreach edge [list 0 $height] {
        paint_box metal1 0 [expr {$edge - $rail}] $width [expr {$edge + $rail}]
        paint_box locali 0 [expr {$edge - $strip}] $width [expr {$edge + $strip}]
        for {set x [length rail.contact.offset]} {$x + 2 * $strip <= $width} {incr x [length rail.contact.pitch]} {
            paint_box viali $x [expr {$edge - $strip}] [expr {$x + 2 * $strip}] [expr {$edge + $strip}]
        }
    }

    # shapes, contacts last so that no layer is painted over them
    foreach group {
        {mvndiff mvpdiff mvnsubdiff mvpsubdiff}
        {poly}
        {mvnmos mvpmos}
        {locali}
        {metal1}
        {mvndiffc mvpdiffc mvnsubdiffcont mvpsubdiffcont polycont}
        {viali}
    } {
        foreach i [retarget::tiles gate contact shape reach] {
            if {$cell($i,type) in $group} {
                paint_box $cell($i,type) $cell($i,x1) $cell($i,y1) $cell($i,x2) $cell($i,y2)
            }
        }
    }

    # labels and ports
    foreach i [retarget::tiles label] {
        box [um $cell($i,x1)] [um $cell($i,y1)] [um $cell($i,x2)] [um $cell($i,y2)]
        label $cell($i,name) c $cell($i,type)
        if {$cell($i,port) ne ""} {
            make_port $cell($i,port)
        }
    }
    set inside [length vertical.offset]
    foreach supply $cell(supplies) {
        dict with supply {}
        switch -- $name {
            VGND { set where [list 0 -$rail $width $rail metal1] }
            VPWR { set where [list 0 [expr {$height - $rail}] $width [expr {$height + $rail}] metal1] }
            VNB { set where [list [expr {$inside - $strip}] [expr {$well / 2 - $strip}] [expr {$inside + $strip}] [expr {$well / 2 + $strip}] pwell] }
            VPB { set where [list [expr {$inside - $strip}] [expr {($well + $height) / 2 - $strip}] [expr {$inside + $strip}] [expr {($well + $height) / 2 + $strip}] nwell] }
            default { fail "$source: supply label $name is none of VGND, VPWR, VNB and VPB" }
        }
        lassign $where x1 y1 x2 y2 layer
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        if {$port ne ""} {
            make_port $port
        }
    }
    set name [cellname list self]

    # properties: outline, LEF, and the full-width mask hint bands
    property FIXED_BBOX 0 0 [um $width] [um $height]
    set hvi_side [length hvi.side_extension]
    property MASKHINTS_HVI [um -$hvi_side] [um -[length hvi.bottom_extension]] [um [expr {$width + $hvi_side}]] [um [expr {$height + [length hvi.top_extension]}]]
    set lower [length implant.lower]
    set middle [length implant.middle]
    set upper [length implant.upper]
    property MASKHINTS_PSDM 0 0 [um $width] [um $lower] 0 [um $middle] [um $width] [um $upper]
    property MASKHINTS_NSDM 0 [um $lower] [um $width] [um $middle] 0 [um $upper] [um $width] [um $height]
    property MASKHINTS_HVNTM 0 [um [length hvntm.bottom]] [um $width] [um [length hvntm.top]]
    property MASKHINTS_NPC 0 [um [length npc.bottom]] [um $width] [um [length npc.top]]
    set class CORE
    if {[dict exists $cell(properties) LEFclass]} {
        set class [dict get $cell(properties) LEFclass]
    }
    property LEFclass $class
    property LEFsite [target::get site.name]
    property LEFsymmetry "X Y"
    property retargeted_from [string map [list $root/ ""] [file normalize $source]]

    # Magic's default style judges the cell alone. The full style adds the
    # well-tap and latch-up rules, which a cell without taps meets only in a
    # row, so retarget/row.tcl checks it there. The cell is saved whatever
    # the check finds.
    drc style drc(fast)
    drc on
    select top cell
    drc check
    drc catchup
    file mkdir [file join $out mag]
    save [file rootname $mag]

    set source_sites [expr {$cell(source_width) * [target::to_nm [target::get grid]] / [target::to_nm [target::source_row site_width]]}]
    puts "$name: $cell(sites) [expr {$cell(sites) == 1 ? "site" : "sites"}] (source $source_sites)"
    foreach row $cell(report) {
        dict with row {}
        puts [format "%s: hardening %s: least %.3f um, slack %.3f um, %s (%d sites without this row, %d with it alone)" \
            $name $words $least $slack [expr {$binds ? "binds the width" : "does not bind"}] $without $alone]
    }
    if {[llength $cell(hardening)]} {
        puts "$name: $cell(sites_without_table) sites without the hardening table"
    }
    foreach reach $cell(reaches) {
        lassign $reach pin x y length
        puts [format "%s: pin %s reaches the crossing at (%s, %s) um, adding %s um of li1" \
            $name $pin [retarget::um $x] [retarget::um $y] [retarget::um $length]]
    }
    foreach problem $cell(problems) {
        puts "$name: placement check: $problem"
    }

    # drc list count can miss errors that drc listall gives, so the count
    # is of the listed places
    set count 0
    foreach {why boxes} [drc listall why] {
        foreach place $boxes {
            incr count
            puts "$name: drc: $why at [lmap value $place {retarget::um $value}]"
        }
    }
    set errors [expr {$count + [llength $cell(problems)]}]
    puts "$name: $count Magic DRC errors in drc(fast), [llength $cell(problems)] placement check errors"
    set handle [open $report w]
    puts $handle "$name $errors"
    close $handle
}

if {[catch main message]} {
    fail [placed $source $message]
}
quit -noprompt
