# Writes a source cell whose gate poly steps over to its contact pad, as
#     tclsh jog.tcl STEP FORM OUT.mag
# STEP is the height in um over which the gate bar and the pad overlap. The
# bar and the pad overlap 0.05 um in x, so the step is 0.15 um wide at a STEP
# of 0.145 um. FORM stacked draws the bar and the pad as two overlapping
# rectangles, as by hand, with the contact 0.4 um above the bar, where the
# gap up to the poly contact window is smaller on the target row than in the
# source. FORM strips draws the maximal horizontal strips that Magic saves,
# with the contact just above the step. FORM drawn is stacked with the pad's
# poly and li1 drawn as one rectangle each under the contact, as by hand.

namespace eval jog {}

proc jog::layout {step form} {
    set units [expr {round($step * 200)}]
    if {abs($units - $step * 200) > 1e-9 || $units <= 0 || $units > 36} {
        error "step $step um is not a length on the 0.005 um grid from 0.005 to 0.18 um"
    }
    set top [expr {199 + $units}]
    set poly [list {125 21 155 47}]
    switch -- $form {
        stacked - drawn {
            set contact 280
            lappend poly [list 125 177 155 $top] [list 50 199 135 $contact]
        }
        strips {
            set contact 235
            lappend poly {125 177 155 199} [list 50 199 155 $top] [list 50 $top 135 $contact]
        }
        default {
            error "form $form is none of stacked, strips and drawn"
        }
    }
    set above [expr {$contact + 34}]
    if {$form eq "drawn"} {
        lappend poly [list 50 $contact 135 [expr {$above + 16}]]
        set locali [list [list 29 [expr {$contact - 4}] 110 [expr {$above + 10}]]]
    } else {
        lappend poly [list 50 $contact 60 $above] [list 94 $contact 135 $above] [list 50 $above 135 [expr {$above + 16}]]
        set locali [list [list 29 [expr {$contact - 4}] 110 $contact] [list 29 $contact 60 $above] \
            [list 94 $contact 110 $above] [list 29 $above 110 [expr {$above + 10}]]]
    }
    set layers [list \
        ndiff {{72 47 125 177} {155 47 208 177}} \
        nmos {{125 47 155 177}} \
        poly $poly \
        polycont [list [list 60 $contact 94 $above]] \
        locali $locali]
    set lines {magic {tech sky130A} {magscale 1 2} {timestamp 0}}
    foreach {layer boxes} $layers {
        lappend lines "<< $layer >>"
        foreach box $boxes {
            lappend lines "rect [join $box]"
        }
    }
    lappend lines {<< properties >>} {string FIXED_BBOX 0 0 276 544} {<< end >>}
    return [join $lines \n]\n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv step form out
    set handle [open $out w]
    puts -nonewline $handle [jog::layout $step $form]
    close $handle
}
