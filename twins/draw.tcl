# shared procs for the cells drawn by hand on the 4.07 um row
# lengths are in um, and the template comes from the rule table

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells paint.tcl]
source [file join $root rules load.tcl]
target::load [file join $root rules target.tcl]

proc value {entry} {
    target::get $entry
}

# A signal pin is labelled on the contact square of one track crossing,
# which the li1 drawn under it must cover.
proc track_pin {name column row index direction} {
    set half [expr {[value mcon.size] / 2.0}]
    set x [expr {[value vertical.offset] + $column * [value vertical.pitch]}]
    set y [expr {[value met1.offset] + $row * [value met1.pitch]}]
    pin $name li1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $index $direction signal
}

# wells, rails and rail contacts, as the retargeter paints them
proc frame {sites} {
    set width [expr {$sites * [value site.width]}]
    set height [value row.height]
    set overhang [value nwell.side_overhang]
    set well [value nwell.bottom]
    rect nwell -$overhang $well [expr {$width + $overhang}] [expr {$height + [value nwell.top_extension]}]
    rect pwell 0 0 $width $well

    set rail [expr {[value rail.width] / 2.0}]
    set contact [value mcon.size]
    set half [expr {$contact / 2.0}]
    foreach edge [list 0 $height] {
        rect metal1 0 [expr {$edge - $rail}] $width [expr {$edge + $rail}]
        rect locali 0 [expr {$edge - $half}] $width [expr {$edge + $half}]
        for {set x [value rail.contact.offset]} {$x + $contact <= $width} {set x [expr {$x + [value rail.contact.pitch]}]} {
            rect viali $x [expr {$edge - $half}] [expr {$x + $contact}] [expr {$edge + $half}]
        }
    }
    return $width
}

# supply pins where the retargeter puts them
proc supply_pins {width indices} {
    set height [value row.height]
    set rail [expr {[value rail.width] / 2.0}]
    set x [value vertical.offset]
    set half [expr {[value mcon.size] / 2.0}]
    set well [value nwell.bottom]
    foreach {name index} $indices {
        switch $name {
            VGND { pin VGND metal1 0 -$rail $width $rail $index inout ground }
            VPWR { pin VPWR metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] $index inout power }
            VNB {
                set y [expr {$well / 2.0}]
                pin VNB pwell [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $index inout ground
            }
            VPB {
                set y [expr {($well + $height) / 2.0}]
                pin VPB nwell [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $index inout power
            }
        }
    }
}

# outline, LEF properties and the full-width hint bands of the template
proc finish {cell sites script} {
    set width [expr {$sites * [value site.width]}]
    set height [value row.height]

    # box properties read bare numbers in lambda, so every length carries its unit
    property FIXED_BBOX 0 0 ${width}um ${height}um
    set side [value hvi.side_extension]
    property MASKHINTS_HVI -${side}um -[value hvi.bottom_extension]um [expr {$width + $side}]um [expr {$height + [value hvi.top_extension]}]um
    set lower [value implant.lower]
    set middle [value implant.middle]
    set upper [value implant.upper]
    property MASKHINTS_PSDM 0 0 ${width}um ${lower}um 0 ${middle}um ${width}um ${upper}um
    property MASKHINTS_NSDM 0 ${lower}um ${width}um ${middle}um 0 ${upper}um ${width}um ${height}um
    property MASKHINTS_HVNTM 0 [value hvntm.bottom]um ${width}um [value hvntm.top]um
    property MASKHINTS_NPC 0 [value npc.bottom]um ${width}um [value npc.top]um

    property LEFclass [value lef.class.logic]
    property LEFsite [value site.name]
    property LEFsymmetry "X Y"
    property drawing_script $script

    save_checked $cell
}
