package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases retarget]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
source [file join $root rules load.tcl]
target::load [file join $root rules target.tcl]
source [file join $root retarget graph.tcl]
source [file join $root retarget layout.tcl]

proc source_cell {name} {
    global root
    file join $root cells $name uxret_hd__$name.mag
}

# placed box of the tile whose source box is given
proc placed {box} {
    upvar #0 retarget::cell cell
    foreach i [retarget::tiles] {
        if {$cell($i,box) eq $box} {
            return [list $cell($i,x1) $cell($i,y1) $cell($i,x2) $cell($i,y2)]
        }
    }
    error "no tile at $box"
}

# The shapes of each region as connected groups of source boxes, found from
# the source boxes or from the placed ones.
proc groups {which} {
    upvar #0 retarget::cell cell
    set result {}
    dict for {region types} $retarget::classes {
        set members {}
        foreach i [retarget::tiles gate contact shape frame] {
            if {$cell($i,type) in $types} {
                lappend members $i
            }
        }
        foreach i $members {
            set parent($i) $i
            set box($i) [expr {$which eq "source" ? $cell($i,box) : [list $cell($i,x1) $cell($i,y1) $cell($i,x2) $cell($i,y2)]}]
        }
        foreach i $members {
            foreach j $members {
                if {$j > $i && [retarget::joined $box($i) $box($j)]} {
                    set a [retarget::root parent $i]
                    set b [retarget::root parent $j]
                    if {$a ne $b} { set parent($b) $a }
                }
            }
        }
        set found {}
        foreach i $members {
            dict lappend found [retarget::root parent $i] $cell($i,box)
        }
        dict set result $region [lsort [lmap group [dict values $found] {lsort $group}]]
        array unset parent
        array unset box
    }
    return $result
}

# exit status, retarget messages and whether a cell was written
proc retarget_run {source out} {
    global root magicrc
    set ::env(SOURCE) $source
    set ::env(OUT) $out
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root retarget retarget.tcl] </dev/null 2>@1
    } output]
    set name uxret_hv__[regsub {^uxret_hd__} [file rootname [file tail $source]] ""]
    set messages [lsearch -all -inline -regexp [split $output \n] {^(retarget|uxret_hv__)}]
    list $status $messages [file exists [file join $out mag $name.mag]]
}

proc text_without_timestamp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -line {^timestamp \d+$} $text "" text
    return $text
}

# constraint graph

test graph-greatest {the greatest arc into an edge wins, in either order} -body {
    set result {}
    foreach order {{a b} {b a}} {
        graph::reset
        graph::edge a 0
        graph::edge b 0
        graph::edge c 10
        graph::bound a 0
        graph::bound b 0
        foreach from $order weight [expr {$order eq "a b" ? {5 7} : {7 5}}] {
            graph::at_least $from c $weight
        }
        lappend result [graph::value [graph::solve] c]
    }
    set result
} -result {7 7}

test graph-tie {edges tied twice at different distances are infeasible} -body {
    graph::reset
    graph::edge a 0
    graph::edge b 5
    graph::tie a b 5
    graph::tie a b 6
} -returnCodes error -match glob -result {infeasible: a and b must be 5 and 6 apart*}

# One arc against source order: two passes settle it. A cycle of weight 0
# is the limit and holds; weight 1 is a positive cycle.
test graph-cycle-limit {a zero cycle settles and a positive one is refused} -body {
    set result {}
    foreach back {-5 -3 -2} {
        graph::reset
        graph::edge x 0
        graph::edge y 10
        graph::bound x 0
        graph::at_least x y 3
        graph::at_least y x $back "(back)"
        if {[catch {graph::solve} values]} {
            lappend result [string range $values 0 30]
        } else {
            lappend result [list [graph::value $values x] [graph::value $values y]]
        }
    }
    set result
} -result {{0 3} {0 3} {infeasible: the constraints sti}}

test graph-ceilings {a top pulls the edges below it down, and misses the others} -body {
    graph::reset
    foreach {name position} {a 0 b 5 c 9 d 20} {
        graph::edge $name $position
    }
    graph::at_least a b 4
    graph::at_least b c 3
    graph::tie c d 2
    set ceilings [graph::ceilings {c 10}]
    list [dict get $ceilings [lindex [graph::find a] 0]] [dict get $ceilings [lindex [graph::find b] 0]] [dict exists $ceilings d]
} -result {3 7 0}

# a 0.17 um pin on the vertical tracks (0.24 + 0.48 k um, in 5 nm units 48 + 96 k)
test graph-snap-track {a pin moves up to the next position that covers a track} -body {
    lmap position {30 31 32 127 128} {retarget::on_track 48 96 34 $position}
} -result {31 31 127 127 223}

test graph-snap-wide {a wider pin needs to move less} -body {
    lmap position {14 15 50} {retarget::on_track 48 96 51 $position}
} -result {14 15 110}

# spacing

# li.3 is 0.17 um (34 units). With 0.10 um between in y the x gap must be
# at least sqrt(0.17^2 - 0.10^2) = 0.1375 um, 28 units: 27 leaves the corners
# 0.1698 um apart and 28 leaves 0.1720 um.
test euclid-values {the corner distance rounds up to the grid} -body {
    list [retarget::euclid 34 20] [expr {27 * 27 + 20 * 20 < 34 * 34}] [expr {28 * 28 + 20 * 20 >= 34 * 34}] \
        [retarget::euclid 34 0] [retarget::euclid 34 33] [retarget::euclid 34 34] [retarget::euclid 34 35]
} -result {28 1 1 34 9 0 0}

test spacing-greatest {the greatest rule of a pair holds, whichever row comes first} -body {
    upvar #0 retarget::cell cell
    array unset cell
    foreach i {0 1} type {probe_a probe_b} {
        set cell($i,type) $type
        set cell($i,gates) {}
    }
    set result {}
    foreach rows {{{42 ""} {60 ""}} {{60 ""} {42 ""}}} {
        set retarget::rules(probe_a,probe_b) $rows
        lappend result [retarget::spacing 0 1]
    }
    unset retarget::rules(probe_a,probe_b)
    set result
} -result {60 60}

test spacing-same-shape {a rule of one layer does not hold inside one shape} -body {
    upvar #0 retarget::cell cell
    array unset cell
    foreach i {0 1} {
        set cell($i,type) locali
        set cell($i,gates) {}
        set cell($i,li) 7
    }
    set retarget::rules(locali,locali) {{34 li}}
    set same [retarget::spacing 0 1]
    set cell(1,li) 8
    list $same [retarget::spacing 0 1]
} -result {0 34}

# inv_1's poly above the p gate and the p diffusion beside the gate meet
# only at the gate's corner. Poly and diffusion of two different gates keep
# poly.4, 0.075 um.
test spacing-gate-corner {poly and diffusion at one gate's corner are not held apart, at two gates they are} -body {
    retarget::model [retarget::read_mag [source_cell inv_1]]
    retarget::rule_table
    retarget::components
    upvar #0 retarget::cell cell
    foreach i [retarget::tiles shape] {
        switch -- $cell($i,box) {
            {125 265 155 297} { set poly $i }
            {114 309 125 343} { set diffusion $i }
        }
    }
    set corner [retarget::spacing $poly $diffusion]
    set cell($diffusion,gates) [list 999]
    list $corner [retarget::spacing $poly $diffusion] [retarget::spacing $diffusion $poly]
} -result {0 15 15}

# reading

test read-missing {a missing layout fails with its name} -body {
    retarget::read_mag [file join $cases nothere.mag]
} -returnCodes error -match glob -result {*nothere.mag: cannot read it}

test read-cut {a layout cut off before << end >> fails} -body {
    retarget::read_mag [file join $cases uxret_hd__cut.mag]
} -returnCodes error -match glob -result {*uxret_hd__cut.mag: no << end >>, so the layout is cut off}

test read-garbled {a rect with three numbers fails at its line} -body {
    retarget::read_mag [file join $cases uxret_hd__garbled.mag]
} -returnCodes error -match glob -result {*uxret_hd__garbled.mag:7: cannot read "rect 100 327 160"}

test read-unknown-layer {a layer the map does not know fails} -body {
    retarget::model [retarget::read_mag [file join $cases uxret_hd__unknown_layer.mag]]
} -returnCodes error -match glob -result {*uxret_hd__unknown_layer.mag: unknown layer metal2}

# the forms that Magic writes

test read-labels {flabel and rlabel, sticky or not, and ports with or without a use, direction and shape} -body {
    lmap label [dict get [retarget::read_mag [file join $cases uxret_hd__labels.mag]] labels] {
        dict with label {}
        list $layer $name $port
    }
} -result {{locali A {1 signal input {}}} {locali Y {6 signal output {}}} {locali Y {6 default default {}}} {nwell VPB {4 power bidirectional {}}} {pwell VNB {3 ground bidirectional {}}} {metal1 VGND {2 ground bidirectional abutment}} {metal1 VGND {2 ground bidirectional abutment}} {metal1 VPWR {5 power bidirectional abutment}} {comment labels {}} {poly inside {}}}

test read-scale {a cell without magscale, in 0.01 um, and one at magscale 1 4 read as the cell at magscale 1 2} -body {
    set plain [retarget::read_mag [file join $cases uxret_hd__labels.mag]]
    lmap name {unscaled quarter} {
        set other [retarget::read_mag [file join $cases uxret_hd__labels_$name.mag]]
        expr {[dict get $other tiles] eq [dict get $plain tiles] && [dict get $other labels] eq [dict get $plain labels]
            && [dict get $other box] eq [dict get $plain box]}
    }
} -result {1 1}

test read-off-grid {a length off the 0.005 um grid at magscale 1 4 fails at its line} -body {
    retarget::read_mag [file join $cases uxret_hd__labels_off_grid.mag]
} -returnCodes error -match glob -result {*uxret_hd__labels_off_grid.mag:6: 41 at magscale 1 4 is off the 0.005 um grid}

test read-garbled-flabel {an flabel with a number missing fails at its line} -body {
    retarget::read_mag [file join $cases uxret_hd__garbled_flabel.mag]
} -returnCodes error -match glob -result {*uxret_hd__garbled_flabel.mag:14: cannot read the font, size, rotation and offset of "flabel locali s 120 260 154 294 0 FreeSans 340 0 0 Y"}

test read-port-first {a port line with no label before it fails at its line} -body {
    retarget::read_mag [file join $cases uxret_hd__port_first.mag]
} -returnCodes error -match glob -result {*uxret_hd__port_first.mag:12: a port with no label before it}

test model-labels {supplies are kept once each, pins on li1, and a label that is no port and lies off li1 and met1 is dropped} -body {
    upvar #0 retarget::cell cell
    retarget::model [retarget::read_mag [file join $cases uxret_hd__labels.mag]]
    list [lmap supply $cell(supplies) {dict get $supply name}] \
        [lmap i [retarget::tiles label] {list $cell($i,name) $cell($i,type) [retarget::is_pin $i]}] $cell(dropped)
} -result {{VPB VNB VGND VPWR} {{A locali 1} {Y locali 1} {Y locali 1}} {{labels comment} {inside poly}}}

test model-poly-port {a port on poly is refused} -body {
    retarget::model [retarget::read_mag [file join $cases uxret_hd__poly_port.mag]]
} -returnCodes error -match glob -result {*uxret_hd__poly_port.mag: port inside is on poly, and a pin must be on li1 or metal1}

test model-subcell {a layout read with its subcells is not placed before Magic flattens it} -body {
    set layout [retarget::read_mag [file join $cases uxret_hd__labels.mag]]
    dict set layout uses {pad}
    retarget::model $layout
} -returnCodes error -match glob -result {*uxret_hd__labels.mag: the layout holds a subcell; flatten it first}

# the small inverter of tests/cases/retarget/magic_forms.tcl in one form
proc magic_forms {form out} {
    global root magicrc
    set ::env(FORM) $form
    set ::env(OUT) $out
    exec magic -dnull -noconsole -rcfile $magicrc [file join $root tests cases retarget magic_forms.tcl] </dev/null
    file join $out $form uxret_hd__forms.mag
}

proc without_source {path} {
    regsub -line -all {^string retargeted_from .*$} [text_without_timestamp $path] "" text
    return $text
}

test magic-forms {a cell that Magic saved with font, sticky and comment labels, port shapes, well ports and a subcell retargets to the cell of its plain form} -setup {
    set out [makeDirectory forms]
} -body {
    set saved [magic_forms magic $out]
    set plain [magic_forms plain $out]
    set text [text_without_timestamp $saved]
    set forms [lmap pattern {{\nflabel } {\n[rf]label \S+ s } {\nport \d+ \S+ \S+ \S+ abutment\n} {\nrlabel comment s } {\n[rf]label nwell } {\nuse }} {
        regexp $pattern $text
    }]
    lassign [retarget_run $saved [file join $out magic_out]] status messages
    lassign [retarget_run $plain [file join $out plain_out]] plain_status plain_messages
    list $forms $status $plain_status [lsearch -all -inline $messages *dropped*] [lsearch -all -inline $messages *flattened*] \
        [lsearch -inline $messages *errors*] \
        [expr {[without_source [file join $out magic_out mag uxret_hv__forms.mag]] eq [without_source [file join $out plain_out mag uxret_hv__forms.mag]]}]
} -cleanup {
    removeDirectory forms
} -match glob -result {{1 1 1 1 1 1} 0 0 {{uxret_hv__forms: label forms on comment dropped, because it is no port and lies on neither li1 nor metal1}} {{uxret_hv__forms: subcells uxret_hd__forms_pad flattened by Magic into */magic_out/flat/uxret_hd__forms_flat.mag}} {uxret_hv__forms: 0 Magic DRC errors in drc(fast), 0 placement check errors} 1}

test magic-missing-subcell {a subcell that Magic cannot read stops the retarget and leaves no cell} -setup {
    set out [makeDirectory missing_subcell]
} -body {
    set saved [magic_forms magic $out]
    file delete [file join $out magic uxret_hd__forms_pad.mag]
    retarget_run $saved [file join $out target]
} -cleanup {
    removeDirectory missing_subcell
} -match glob -result {1 {{retarget: *uxret_hd__forms.mag: subcell uxret_hd__forms_pad of uxret_hd__forms could not be read}} 0}

# steps of a region

source [file join $cases jog.tcl]
set jogs [makeDirectory jog_cases]

proc jog_case {step form} {
    global jogs
    set path [file join $jogs $form uxret_hd__jog.mag]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [jog::layout $step $form]
    close $handle
    return $path
}

# a region of poly tiles given as boxes, alone in the cell
proc region {boxes} {
    upvar #0 retarget::cell cell
    array unset cell
    set cell(count) 0
    foreach box $boxes {
        retarget::add_tile poly shape {*}$box
    }
    retarget::necks
    lmap neck $cell(necks) {dict remove $neck region}
}

# The bar and the pad overlap 0.05 um in x, so a step 0.145 um high is
# 0.153 um wide across its corners in the source. Each placed step is at
# least 0.15 um high, so no cut and no pair of corners is narrower.
foreach step {0.15 0.145} {
    foreach form {stacked strips} {
        test jog-$form-$step "a $form jog with a step of $step um keeps the step and its corners at least 0.15 um apart" -body {
            retarget::run [retarget::read_mag [jog_case $step $form]]
            set top [expr {199 + round($step * 200)}]
            if {$form eq "stacked"} {
                lassign [placed [list 125 177 155 $top]] bar_left - - bar_top
                lassign [placed {50 199 135 280}] - pad_bottom pad_right
                set height [expr {$bar_top - $pad_bottom}]
            } else {
                lassign [placed {125 177 155 199}] bar_left
                lassign [placed [list 50 199 155 $top]] - step_bottom - step_top
                lassign [placed [list 50 $top 135 235]] - - pad_right
                set height [expr {$step_top - $step_bottom}]
            }
            set overlap [expr {$pad_right - $bar_left}]
            list [expr {$height >= 30}] [expr {hypot($overlap, $height) >= 30}] $retarget::cell(problems)
        } -result {1 1 {}}
    }
}

# li1 runs 0.155 um past the contact on both sides, 0.02 um below and
# 0.05 um above it, and poly 0.05 um to its left and 0.205 um to its right.
test overhang-drawn {li1 and poly drawn as one rectangle under a contact keep their overhang up to 0.08 um} -body {
    retarget::run [retarget::read_mag [jog_case 0.15 drawn]]
    lassign [placed {60 280 94 314}] x1 y1 x2 y2
    lassign [placed {29 276 110 324}] li_x1 li_y1 li_x2 li_y2
    lassign [placed {50 280 135 330}] poly_x1 - poly_x2
    lmap overhang [list [expr {$x1 - $li_x1}] [expr {$li_x2 - $x2}] [expr {$y1 - $li_y1}] [expr {$li_y2 - $y2}] \
        [expr {$x1 - $poly_x1}] [expr {$poly_x2 - $x2}]] {retarget::um $overhang}
} -result {0.08 0.08 0.02 0.05 0.06 0.08}

test magic-jogs {every jog passes Magic's DRC as placed} -setup {
    set out [makeDirectory jogs]
} -body {
    set counts {}
    foreach step {0.15 0.145} {
        foreach form {stacked strips drawn} {
            lassign [retarget_run [jog_case $step $form] $out] status messages
            lappend counts [lsearch -inline $messages *errors*]
        }
    }
    lsort -unique $counts
} -cleanup {
    removeDirectory jogs
} -result {{uxret_hv__jog: 0 Magic DRC errors in drc(fast), 0 placement check errors}}

# A step 0.145 um high with a 0.05 um overlap, stepping right and stepping
# left, each with its tiles in either order.
test neck-step-right {a step to the right is one neck from the lower bar's right edge to the upper bar's left edge} -body {
    list [region {{0 0 30 100} {20 71 50 200}}] [region {{20 71 50 200} {0 0 30 100}}]
} -result {{{lower {0.r 1.b} upper {1.l 0.t} square 900 height 30 order upper}} {{lower {1.r 0.b} upper {0.l 1.t} square 900 height 30 order upper}}}

test neck-step-left {a step to the left is one neck from the lower bar's left edge to the upper bar's right edge} -body {
    list [region {{20 0 50 100} {0 71 30 200}}] [region {{0 71 30 200} {20 0 50 100}}]
} -result {{{lower {0.l 1.b} upper {1.r 0.t} square 900 height 30 order lower}} {{lower {1.l 0.b} upper {0.r 1.t} square 900 height 30 order lower}}}

test neck-strips {Magic's three strips of a step give the same neck on the middle strip} -body {
    region {{0 0 30 71} {0 71 50 100} {20 100 50 200}}
} -result {{lower {0.r 1.b} upper {2.l 1.t} square 900 height 30 order upper}}

test neck-narrow {a step below the least width in the source keeps its source height and corner distance} -body {
    region {{0 0 30 100} {20 80 50 200}}
} -result {{lower {0.r 1.b} upper {1.l 0.t} square 500 height 20 order upper}}

test neck-flat {a step wider than high keeps its source height, and its width comes from the horizontal pass} -body {
    list [region {{0 0 60 100} {30 90 90 200}}] [retarget::euclid_square 900 10]
} -result {{{lower {0.r 1.b} upper {1.l 0.t} square 900 height 10 order upper}} 29}

test neck-none {an L, a T and a U have no neck} -body {
    list [region {{0 0 30 100} {0 100 100 130}}] [region {{35 0 65 70} {0 70 100 100}}] \
        [region {{0 0 100 30} {0 30 30 100} {70 30 100 100}}]
} -result {{} {} {}}

test neck-covered {a box is covered only where the tiles fill it, and a segment where they lie on both sides} -body {
    region {{0 0 30 100} {30 50 60 150}}
    lmap box {{0 0 60 100} {0 50 60 100} {30 50 30 100} {30 0 30 50} {10 10 30 90}} {
        retarget::covered [retarget::tiles] {*}$box
    }
} -result {0 1 1 0 1}

test neck-euclid-square {the width a neck needs in x rounds up, and none once its height is enough} -body {
    lmap gap {0 29 30 31 -5 -40} {retarget::euclid_square 900 $gap}
} -result {30 8 0 0 30 30}

# hardening

set tables [file join $root tests cases hardening]
set latch [source_cell dicelatch_1]

proc table {name} {
    global tables
    file join $tables $name.tcl
}

# the least distance and slack of each row in um, to 0.001 um
proc slack_of {} {
    upvar #0 retarget::cell cell
    lmap row $cell(slack) {lmap value $row {format %.3f $value}}
}

test hardening-read {rows keep their words, a reason after ;# is a comment, and separations are in units} -body {
    lmap row [retarget::read_hardening [table reason]] {
        dict with row {}
        list $line $words $separation $types
    }
} -result {{1 {X1 X3 2.0 p p} 400 {p p}} {2 {X2 X4 2.5} 500 {}}}

foreach {name message} {
    one_type {one_type.tcl:1: pair: expects NODE NODE SEPARATION and, optionally, a diffusion type (p or n) for each node, got 4 words}
    words {words.tcl:1: pair: expects NODE NODE SEPARATION and, optionally, a diffusion type (p or n) for each node, got 6 words}
    bad_type {bad_type.tcl:1: pair X1 X3: diffusion type q is neither p nor n}
    zero {zero.tcl:1: pair X1 X3: the separation 0 is not a positive length on the grid}
    negative {negative.tcl:1: pair X1 X3: the separation -2.0 is not a positive length on the grid}
    off_grid {off_grid.tcl:1: pair X1 X3: the separation 2.0013 is not a positive length on the grid}
    letters {letters.tcl:1: pair X1 X3: the separation two is not a positive length on the grid}
    self {self.tcl:1: pair X1 X1: a node is paired with itself}
    command {command.tcl:2: invalid command name "pairs"}
    unfinished {unfinished.tcl:2: unfinished command}
    empty {empty.tcl: the hardening table has no rows}
    missing {missing.tcl: cannot read it*}
} {
    test hardening-garbled-$name "a garbled table ($name) fails at its line" -body {
        retarget::read_hardening [table $name]
    } -returnCodes error -match glob -result *$message
}

foreach {name message} {
    missing_label {hardening row X1 X9 2.0 (line 1): no label X9 on li1 or met1 shapes}
    one_node {hardening row X3 Q 2.0 (line 1): X3 and Q are one node}
    no_diffusion {hardening row D X1 2.0 p p (line 1): node D has no p source or drain diffusion}
} {
    test hardening-nodes-$name "a row whose nodes cannot be kept apart ($name) fails" -body {
        retarget::run [retarget::read_mag $latch] [table $name]
    } -returnCodes error -result $message
}

# The stacked case has an n diffusion of A under a p diffusion of B in one
# column, 2.05 um apart on the target row, so no x distance can help a
# larger separation.
test hardening-stacked-at {a stacked pair exactly at its separation needs nothing} -body {
    retarget::run [retarget::read_mag [file join $cases uxret_hd__stacked.mag]] [table stacked_at]
    list [slack_of] $retarget::cell(sites)
} -result {{{2.050 0.000}} 2}

test hardening-stacked-past {a stacked pair 0.005 um short of its separation does not fit the row} -body {
    retarget::run [retarget::read_mag [file join $cases uxret_hd__stacked.mag]] [table stacked_past]
} -returnCodes error -result {hardening row A B 2.055 (line 1): ndiff at (0.65, 0.5) in the source and pdiff at (0.65, 1.6) in the source overlap in x and lie 2.05 um apart in y on the target row, so the row does not fit the row height}

# By hand: the y gap is 410 units (2.05 um) and the separation 500 units,
# so the x gap is the square root of 500^2 - 410^2 = 81900, 286.2, up to
# 287 units (1.435 um), and the corners are 2.502 um apart.
test hardening-diagonal {a diagonal pair gets the x gap that makes its corners legal, with the nodes in either order} -body {
    set result {}
    foreach row {{pair A B 2.5} {pair B A 2.5}} {
        set path [makeFile $row diagonal.tcl]
        retarget::run [retarget::read_mag [file join $cases uxret_hd__diagonal_pair.mag]] $path
        set a [placed {130 100 230 180}]
        set b [placed {250 320 350 420}]
        lappend result [expr {[lindex $b 0] - [lindex $a 2]}] [slack_of]
    }
    return $result
} -cleanup {
    removeFile diagonal.tcl
} -result {287 {{2.502 0.002}} 287 {{2.502 0.002}}}

test hardening-latch {dicelatch_1 keeps every row, and only the same-state X1 X3 rows are tight} -body {
    retarget::run [retarget::read_mag $latch] [file join $root cells dicelatch_1 uxret_hd__dicelatch_1.hardening.tcl]
    upvar #0 retarget::cell cell
    list $cell(sites) $cell(sites_without_table) [slack_of] $cell(problems)
} -result {20 19 {{2.000 0.000} {2.000 0.000} {6.250 4.250} {6.290 4.290} {4.535 2.535} {3.969 1.969} {4.163 2.163} {4.693 2.693}} {}}

test hardening-past {a separation 0.005 um larger moves the pair 0.005 um apart} -body {
    retarget::run [retarget::read_mag $latch] [table past]
    slack_of
} -result {{2.005 0.000}}

test hardening-rows-order {each row reports its own least distance, whichever row comes first} -body {
    retarget::run [retarget::read_mag $latch] [table two_rows]
    set first [slack_of]
    set sites $retarget::cell(sites)
    retarget::run [retarget::read_mag $latch] [table two_rows_swapped]
    list $first [slack_of] $sites $retarget::cell(sites)
} -result {{{2.000 0.000} {7.000 0.000}} {{7.000 0.000} {2.000 0.000}} 21 21}

test hardening-binding {a row binds when the cell is narrower without it or wider with it alone} -body {
    retarget::run [retarget::read_mag $latch] [table two_rows]
    upvar #0 retarget::cell cell
    list $cell(sites) $cell(sites_without) $cell(sites_alone) $cell(sites_without_table) \
        [lmap row $cell(report) {dict get $row binds}]
} -result {21 {1 21 2 20} {1 20 2 21} 19 {1 1}}

test hardening-binding-latch {in dicelatch_1 only the two X1 X3 rows bind, though neither left out alone narrows the cell} -body {
    retarget::run [retarget::read_mag $latch] [file join $root cells dicelatch_1 uxret_hd__dicelatch_1.hardening.tcl]
    upvar #0 retarget::cell cell
    lmap row $cell(report) {list [dict get $row binds] [dict get $row without]}
} -result {{1 20} {1 20} {0 20} {0 20} {0 20} {0 20} {0 20} {0 20}}

# labels

test labels-on-their-node {the Q pin of dicelatch_1 stays on the node of X3 after it moves onto a track} -body {
    retarget::run [retarget::read_mag $latch]
    upvar #0 retarget::cell cell
    foreach i [retarget::tiles label] {
        set placed [list $cell($i,x1) $cell($i,y1) $cell($i,x2) $cell($i,y2)]
        set nodes($cell($i,name)) {}
        foreach j [retarget::tiles shape contact] {
            if {$cell($j,type) eq "locali" && [retarget::overlapping $placed [list $cell($j,x1) $cell($j,y1) $cell($j,x2) $cell($j,y2)]]} {
                lappend nodes($cell($i,name)) $cell($j,node)
            }
        }
    }
    list [llength [lsort -unique $nodes(Q)]] [expr {[lsort -unique $nodes(Q)] eq [lsort -unique $nodes(X3)]}] \
        [expr {[lsort -unique $nodes(Q)] eq [lsort -unique $nodes(X4)]}] [retarget::check_labels]
} -result {1 1 0 {}}

test labels-moved-off {a label moved onto another node or onto nothing is reported} -body {
    retarget::run [retarget::read_mag [source_cell inv_1]]
    upvar #0 retarget::cell cell
    foreach i [retarget::tiles label] {
        set index($cell($i,name)) $i
    }
    set a $index(A)
    set y $index(Y)
    set saved [list $cell($a,x1) $cell($a,y1) $cell($a,x2) $cell($a,y2)]
    lassign [list $cell($y,x1) $cell($y,y1) $cell($y,x2) $cell($y,y2)] cell($a,x1) cell($a,y1) cell($a,x2) cell($a,y2)
    set onto_y [retarget::check_labels]
    set cell($a,y1) -400
    set cell($a,y2) -366
    set onto_nothing [retarget::check_labels]
    list $onto_y $onto_nothing
} -result {{{label A lies on shapes of another node than in the source}} {{label A lies on no shape of its layer}}}

# pin access

# A cell of placed tiles alone, in um, for the pin access procs. Each tile
# is {type kind node x1 y1 x2 y2}; a label is {name x1 y1 x2 y2} on li1.
proc access_cell {tiles {label ""}} {
    upvar #0 retarget::cell cell
    array unset cell
    set cell(count) 0
    set cell(height) [retarget::units 4.07]
    foreach tile $tiles {
        lassign $tile type kind node x1 y1 x2 y2
        set box [lmap value [list $x1 $y1 $x2 $y2] {retarget::units $value}]
        set i [retarget::add_tile $type $kind {*}$box]
        lassign $box cell($i,x1) cell($i,y1) cell($i,x2) cell($i,y2)
        set cell($i,node) $node
    }
    if {$label ne ""} {
        lassign $label name x1 y1 x2 y2
        set box [lmap value [list $x1 $y1 $x2 $y2] {retarget::units $value}]
        set i [retarget::add_tile locali label {*}$box]
        lassign $box cell($i,x1) cell($i,y1) cell($i,x2) cell($i,y2)
        set cell($i,name) $name
        set cell($i,port) {1 signal input}
    }
}

proc reached {} {
    upvar #0 retarget::cell cell
    set problems [retarget::reach]
    set added [lmap i [retarget::tiles reach] {
        lmap value [list $cell($i,x1) $cell($i,y1) $cell($i,x2) $cell($i,y2)] {retarget::um $value}
    }]
    list [lmap reach $cell(reaches) {
        lassign $reach name x y length
        list $name [retarget::um $x] [retarget::um $y] [retarget::um $length]
    }] $added $problems
}

# the crossing at (0.24, 2.035) on a pin pad of 0.155 to 0.325 um
set pad {locali shape pin 0.155 1.95 0.325 2.12}
set label {A 0.155 1.95 0.325 2.12}

test uncovered-split {li1 in two tiles side by side covers the column between them} -body {
    access_cell {{locali shape pin 0.155 1.8 0.24 2.2} {locali shape pin 0.24 1.8 0.325 2.2}}
    list [retarget::uncovered 31 65 360 440 pin] [retarget::uncovered 31 65 340 440 pin] [retarget::uncovered 31 65 360 440 other]
} -result {0 20 80}

test reach-clear {a pin whose own crossing is clear gets nothing} -body {
    access_cell [list $pad] $label
    reached
} -result {{} {} {}}

test reach-own-met1 {a pin with met1 of its own gets nothing} -body {
    access_cell [list $pad {metal1 shape pin 0.1 1.9 0.9 2.2} {metal1 shape other 0.1 1.3 0.9 1.5}] $label
    reached
} -result {{} {} {}}

# Foreign met1 over the pad leaves the crossings at 1.295 um (below) and
# 2.775 um (above). A longer pad on one side makes that side the nearer.
test reach-down {the pin reaches down when its li1 runs further down} -body {
    access_cell [list {locali shape pin 0.155 1.6 0.325 2.12} {metal1 shape other 0 1.55 0.96 2.2}] {A 0.155 1.95 0.325 2.12}
    reached
} -result {{{A 0.24 1.295 0.39}} {{0.155 1.21 0.325 2.12}} {}}

test reach-up {the pin reaches up when its li1 runs further up} -body {
    access_cell [list {locali shape pin 0.155 1.95 0.325 2.47} {metal1 shape other 0 1.9 0.96 2.52}] $label
    reached
} -result {{{A 0.24 2.775 0.39}} {{0.155 1.95 0.325 2.86}} {}}

test reach-pad-at-rule {met1 0.14 um from the wide pad leaves the crossing} -body {
    access_cell [list {locali shape pin 0.155 1.6 0.325 2.12} {metal1 shape other 0 1.55 0.96 2.2}] $label
    lindex [reached] 0
} -result {{A 0.24 1.295 0.39}}

test reach-pad-past-rule {met1 0.005 um nearer blocks that crossing, and the crossing above is nearer than the next below} -body {
    access_cell [list {locali shape pin 0.155 1.6 0.325 2.12} {metal1 shape other 0 1.545 0.96 2.2}] $label
    lindex [reached] 0
} -result {{A 0.24 2.775 0.74}}

test reach-li1-blocked {foreign li1 below turns the reach upwards, in either order of tiles} -body {
    set below {locali shape other 0.1 1.3 0.4 1.53}
    set over {metal1 shape other 0 1.9 0.96 2.2}
    access_cell [list $pad $below $over] $label
    set first [lindex [reached] 0]
    access_cell [list $over $below $pad] $label
    list $first [lindex [reached] 0]
} -result {{{A 0.24 2.775 0.74}} {{A 0.24 2.775 0.74}}}

test reach-li1-at-rule {foreign li1 0.17 um beside the way down leaves it open, 0.165 um closes it} -body {
    set over {metal1 shape other 0 1.9 0.96 2.2}
    access_cell [list $pad $over {locali shape other 0.495 1.0 0.8 1.9} {metal1 shape other 0 2.3 0.96 3.5}] $label
    set at [lindex [reached] 0]
    access_cell [list $pad $over {locali shape other 0.49 1.0 0.8 1.9} {metal1 shape other 0 2.3 0.96 3.5}] $label
    list $at [lindex [reached] 0]
} -result {{{A 0.24 1.295 0.74}} {{A 0.24 3.885 1.85}}}

test reach-jog {a pad off the tracks reaches a crossing with a jog in x, which counts in its length} -body {
    access_cell [list {locali shape pin 0.25 1.95 0.42 2.12} {metal1 shape other 0 1.9 1.44 2.2}] {A 0.25 1.95 0.42 2.12}
    reached
} -result {{{A 0.24 1.295 0.835}} {{0.25 1.21 0.42 2.12} {0.155 1.21 0.42 1.38}} {}}

test reach-none {a pin boxed in by foreign li1 and met1 is reported} -body {
    access_cell [list $pad {metal1 shape other 0 1.9 0.96 2.2} {locali shape other 0 1.6 0.96 1.78} {locali shape other 0 2.29 0.96 2.5}] $label
    reached
} -result {{} {} {{pin A has no crossing that an mcon can reach past met1 of other nodes}}}

test reach-latch {dicelatch_1's D, under D_N's met1, reaches a crossing below it} -body {
    retarget::run [retarget::read_mag $latch] [file join $root cells dicelatch_1 uxret_hd__dicelatch_1.hardening.tcl]
    upvar #0 retarget::cell cell
    list [lmap reach $cell(reaches) {lrange [lmap value $reach {expr {[string is integer $value] ? [retarget::um $value] : $value}}] 0 2}] $cell(problems)
} -result {{{D 4.56 0.555} {Q 4.56 3.145}} {}}

test reach-voter {maj3_1's C, under B's met1, reaches a crossing below along its strip} -body {
    retarget::run [retarget::read_mag [source_cell maj3_1]]
    upvar #0 retarget::cell cell
    list [lmap reach $cell(reaches) {lrange [lmap value $reach {expr {[string is integer $value] ? [retarget::um $value] : $value}}] 0 2}] $cell(problems)
} -result {{{C 2.16 0.555}} {}}

# devices and the band map

test device-width {W scales by 0.95 down to the grid, and never below 0.42 um} -body {
    lmap width {130 200 84 88 89 90} {retarget::device_width mvnmos $width}
} -result {123 190 84 84 84 85}

test device-length {L becomes 0.5 um unless the source is longer} -body {
    lmap length {30 100 101} {retarget::device_length $length}
} -result {100 100 101}

# A gap that grows moves its lower half with the feature below and its upper
# half with the one above; a point on the middle (23.5) goes with the lower
# half.
test map-gap-halves {each half of a growing gap keeps its distance to its feature} -body {
    set spans {{0 0 0 0 bottom} {47 177 184 307 n} {544 544 814 814 top}}
    lmap y {-17 21 23 24 47 177 360 361 527} {retarget::map_y $spans $y}
} -result {-17 21 23 161 184 307 490 631 797}

# placement of the real cells

foreach name {inv_1 conb_1 tap_1 fill_1 maj3_1} sites {3 5 1 1 13} {
    test place-$name {$name keeps every connection and meets every spacing once placed} -body {
        retarget::run [retarget::read_mag [source_cell $name]]
        list $retarget::cell(sites) [expr {[groups source] eq [groups placed]}] $retarget::cell(problems)
    } -result [list $sites 1 {}]
}

# The Y strap of inv_1 is one li1 box from the n drain contacts to the p
# drain contacts, across the middle band that grows by 0.175 um. It must
# still reach the top n contact and the bottom p contact, and the gate poly
# both gates.
test place-strap {a strap across a band edge stays joined (R1)} -body {
    retarget::run [retarget::read_mag [source_cell inv_1]]
    set strap [placed {150 161 247 309}]
    set n_contact [placed {166 127 200 161}]
    set p_contact [placed {166 309 200 343}]
    set poly [placed {125 265 155 297}]
    set p_gate [placed {125 297 155 497}]
    list [retarget::joined $strap $n_contact] [retarget::joined $strap $p_contact] \
        [retarget::joined $poly $p_gate] [lindex $strap 1] [lindex $strap 3]
} -result {1 1 1 296 474}

test place-diagonal-inside {a diagonal pair 0.005 um inside li.3 gets the x gap for its corners (R2)} -body {
    retarget::run [retarget::read_mag [file join $cases uxret_hd__diagonal_inside.mag]]
    set a [placed {20 260 88 294}]
    set b [placed {100 327 168 361}]
    list [expr {[lindex $b 1] - [lindex $a 3]}] [expr {[lindex $b 0] - [lindex $a 2]}]
} -result {33 9}

test place-diagonal-outside {a diagonal pair 0.005 um outside li.3 needs no x gap (R2)} -body {
    retarget::run [retarget::read_mag [file join $cases uxret_hd__diagonal_outside.mag]]
    set a [placed {20 260 88 294}]
    set b [placed {100 329 168 363}]
    list [expr {[lindex $b 1] - [lindex $a 3]}] [lindex $b 0]
} -result {35 17}

test place-wide-device {a device that overfills its band is refused} -body {
    retarget::run [retarget::read_mag [file join $cases uxret_hd__wide.mag]]
} -returnCodes error -match glob -result {nmos at (0.625, 0.235) in the source becomes 0.95 um wide and lands at y 0.92 to 1.87 um, outside the device band 0.92 to 1.55 um}

# Two contacts lie low and one high in the first case, one low and two high
# in the second.
test place-window-low {the poly contact window refusal lists the contact above the window that holds most} -body {
    retarget::run [retarget::read_mag [file join $cases uxret_hd__window_low.mag]]
} -returnCodes error -result {the poly contacts span 0.87 um in y, more than the 0.335 um window of the target row, and these lie outside the source window y 0.8 to 1.135 um that holds the most of them: polycont at (0.9, 1.5) in the source}

test place-window-tie {with one contact low and one high, the lower window is kept} -body {
    retarget::run [retarget::read_mag [file join $cases uxret_hd__window_tie.mag]]
} -returnCodes error -result {the poly contacts span 0.87 um in y, more than the 0.335 um window of the target row, and these lie outside the source window y 0.8 to 1.135 um that holds the most of them: polycont at (0.5, 1.5) in the source}

test place-window-high {the poly contact window refusal lists the contact below the window that holds most} -body {
    retarget::run [retarget::read_mag [file join $cases uxret_hd__window_high.mag]]
} -returnCodes error -result {the poly contacts span 0.92 um in y, more than the 0.335 um window of the target row, and these lie outside the source window y 1.5 to 1.835 um that holds the most of them: polycont at (0.1, 0.8) in the source}

# the retargeter in Magic

test magic-inv_1 {inv_1 retargets with no DRC error} -setup {
    set out [makeDirectory magic_inv_1]
} -body {
    lassign [retarget_run [source_cell inv_1] $out] status messages written
    list $status [lsearch -inline $messages *errors*] $written
} -cleanup {
    removeDirectory magic_inv_1
} -result {0 {uxret_hv__inv_1: 0 Magic DRC errors in drc(fast), 0 placement check errors} 1}

test magic-same-twice {the same source twice gives the same cell} -setup {
    set first [makeDirectory twice_1]
    set second [makeDirectory twice_2]
} -body {
    retarget_run [source_cell conb_1] $first
    retarget_run [source_cell conb_1] $second
    expr {[text_without_timestamp [file join $first mag uxret_hv__conb_1.mag]]
        eq [text_without_timestamp [file join $second mag uxret_hv__conb_1.mag]]}
} -cleanup {
    removeDirectory twice_1
    removeDirectory twice_2
} -result 1

test magic-wide-device {a cell that does not fit fails and leaves no cell} -setup {
    set out [makeDirectory wide]
    file mkdir [file join $out mag]
    close [open [file join $out mag uxret_hv__wide.mag] w]
} -body {
    retarget_run [file join $cases uxret_hd__wide.mag] $out
} -cleanup {
    removeDirectory wide
} -match glob -result {1 {{retarget: *uxret_hd__wide.mag: nmos at (0.625, 0.235) in the source becomes 0.95 um wide*}} 0}

test magic-unknown-layer {an unknown layer fails with a message and no cell} -setup {
    set out [makeDirectory unknown]
} -body {
    retarget_run [file join $cases uxret_hd__unknown_layer.mag] $out
} -cleanup {
    removeDirectory unknown
} -match glob -result {1 {{retarget: *uxret_hd__unknown_layer.mag: unknown layer metal2}} 0}

test magic-missing {a missing source fails with its name} -setup {
    set out [makeDirectory missing]
} -body {
    retarget_run [file join $cases nothere.mag] $out
} -cleanup {
    removeDirectory missing
} -match glob -result {1 {{retarget: *nothere.mag: cannot read it}} 0}

test magic-garbled {a garbled source fails at its line} -setup {
    set out [makeDirectory garbled]
} -body {
    retarget_run [file join $cases uxret_hd__garbled.mag] $out
} -cleanup {
    removeDirectory garbled
} -match glob -result {1 {{retarget: *uxret_hd__garbled.mag:7: cannot read "rect 100 327 160"}} 0}

test magic-diagonal {both diagonal pairs pass Magic's DRC as placed} -setup {
    set out [makeDirectory diagonal]
} -body {
    lmap case {inside outside} {
        lassign [retarget_run [file join $cases uxret_hd__diagonal_$case.mag] $out] status messages
        lsearch -inline $messages *errors*
    }
} -cleanup {
    removeDirectory diagonal
} -result {{uxret_hv__diagonal_inside: 0 Magic DRC errors in drc(fast), 0 placement check errors} {uxret_hv__diagonal_outside: 0 Magic DRC errors in drc(fast), 0 placement check errors}}

test magic-dicelatch_1 {dicelatch_1 retargets clean, prints every row, and its table costs the site that a run without it saves} -setup {
    set out [makeDirectory latch]
    set bare [makeDirectory bare]
    file copy $latch $bare
} -body {
    lassign [retarget_run $latch $out] status messages
    lassign [retarget_run [file join $bare [file tail $latch]] $bare] bare_status bare_messages
    list $status [llength [lsearch -all $messages "*: hardening *binds the width*"]] \
        [llength [lsearch -all $messages "*: hardening *does not bind*"]] \
        [lsearch -inline $messages "*without the hardening table"] [lsearch -inline $messages "*errors*"] \
        $bare_status [lsearch -inline $bare_messages "*sites (source*"] [lsearch -all -inline $bare_messages "*hardening*"]
} -cleanup {
    removeDirectory latch
    removeDirectory bare
} -result {0 2 6 {uxret_hv__dicelatch_1: 19 sites without the hardening table} {uxret_hv__dicelatch_1: 0 Magic DRC errors in drc(fast), 0 placement check errors} 0 {uxret_hv__dicelatch_1: 19 sites (source 15)} {}}

test magic-table-beside {a cell of a user's own takes the hardening table beside it} -setup {
    set out [makeDirectory beside]
} -body {
    lassign [retarget_run [file join $cases uxret_hd__diagonal_pair.mag] $out] status messages
    list $status [lsearch -all -inline $messages "*hardening*"]
} -cleanup {
    removeDirectory beside
} -result {0 {{uxret_hv__diagonal_pair: hardening A B 2.5: least 2.502 um, slack 0.002 um, binds the width (2 sites without this row, 5 with it alone)} {uxret_hv__diagonal_pair: 2 sites without the hardening table}}}

# a row of target cells in Magic's full DRC: exit status and the error lines
proc row_run {folder cells} {
    global root magicrc
    set ::env(CELLS) $cells
    set ::env(MAG) $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root retarget row.tcl] </dev/null 2>@1
    } output]
    list $status [lsearch -all -inline -regexp [split $output \n] {^row}]
}

test magic-one-site {a one-site cell alone meets nwell.1, its only errors being the tap rules of the full style (R3)} -setup {
    set out [makeDirectory one_site]
} -body {
    lassign [retarget_run [source_cell fill_1] $out] status messages
    lassign [row_run [file join $out mag] uxret_hv__fill_1] row_status errors
    list [lsearch -inline $messages *errors*] $row_status [lsort -unique [lmap line $errors {regexp -inline {\([a-z0-9./]+\)} $line}]]
} -cleanup {
    removeDirectory one_site
} -result {{uxret_hv__fill_1: 0 Magic DRC errors in drc(fast), 0 placement check errors} 1 {{} (nwell.4)}}

test magic-taps-abut {two tap_1 side by side leave no implant or HVI gap (R16)} -setup {
    set out [makeDirectory taps]
} -body {
    retarget_run [source_cell tap_1] $out
    retarget_run [source_cell fill_1] $out
    list [row_run [file join $out mag] {uxret_hv__tap_1 uxret_hv__tap_1}] \
        [row_run [file join $out mag] {uxret_hv__tap_1 uxret_hv__fill_1 uxret_hv__tap_1}]
} -cleanup {
    removeDirectory taps
} -result {{0 {{row uxret_hv__tap_1 uxret_hv__tap_1: 0 Magic DRC errors}}} {0 {{row uxret_hv__tap_1 uxret_hv__fill_1 uxret_hv__tap_1: 0 Magic DRC errors}}}}

# A metal1 strip 0.05 um inside the left edge only: two such cells abut
# cleanly in R0 and break met1.2 with the first mirrored.
test magic-row-mirrored {a row cell named NAME:h is mirrored left to right} -body {
    set folder [file join $root tests cases rows]
    list [row_run $folder {uxret_hv__left_metal uxret_hv__left_metal}] \
        [lindex [row_run $folder {uxret_hv__left_metal:h uxret_hv__left_metal}] 0] \
        [llength [lsearch -all [lindex [row_run $folder {uxret_hv__left_metal:h uxret_hv__left_metal}] 1] {row: drc: *met1.2*}]]
} -result {{0 {{row uxret_hv__left_metal uxret_hv__left_metal: 0 Magic DRC errors}}} 1 2}

test magic-row-orientation {an orientation other than h is refused} -body {
    set ::env(CELLS) uxret_hv__left_metal:v
    set ::env(MAG) [file join $root tests cases rows]
    list [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root retarget row.tcl] </dev/null} output] \
        [lsearch -inline [split $output \n] retarget/row.tcl:*]
} -result {1 {retarget/row.tcl: uxret_hv__left_metal:v: an orientation other than h}}

test magic-row-missing {a row cell in none of the folders fails with a message} -body {
    set ::env(CELLS) uxret_hv__nowhere
    set ::env(MAG) [list [file join $root tests cases rows] [file join $root tests cases none]]
    list [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root retarget row.tcl] </dev/null} output] \
        [regsub -all {\S*/tests/} [lsearch -inline [split $output \n] retarget/row.tcl:*] {tests/}]
} -result {1 {retarget/row.tcl: uxret_hv__nowhere.mag: in none of tests/cases/rows, tests/cases/none}}

# a cell of a user's own through make

# exit status, the lines make printed, and the cell's files in build/hv
# other than its logs
proc own_run {source} {
    global root
    set status [catch {
        exec env -u MAKEFLAGS -u MAKELEVEL make -C $root --no-print-directory retarget SRC=$source 2>@1
    } output]
    set files [lsearch -all -inline -not [glob -nocomplain -directory [file join $root build hv] */uxret_hv__own*] */log/*]
    list $status [split $output \n] [lsort [lmap path $files {file tail $path}]]
}

proc own_cell {folder model} {
    global root
    file copy -force [source_cell inv_1] [file join $folder uxret_hd__own.mag]
    set handle [open [file join $root cells inv_1 uxret_hd__inv_1.spice]]
    set text [string map [list uxret_hd__inv_1 uxret_hd__own sky130_fd_pr__nfet_01v8 $model] [read $handle]]
    close $handle
    set handle [open [file join $folder uxret_hd__own.spice] w]
    puts -nonewline $handle $text
    close $handle
    file join $folder uxret_hd__own.mag
}

proc own_clean {} {
    global root
    file delete -force {*}[glob -nocomplain -directory [file join $root build hv] */uxret_hv__own*]
}

test make-own-garbled {a garbled layout under the name of a good run leaves none of that run's views} -setup {
    own_clean
    set folder [makeDirectory own_garbled]
    set source [own_cell $folder sky130_fd_pr__nfet_01v8]
} -body {
    lassign [own_run $source] good_status good_lines good_files
    file copy -force [file join $cases uxret_hd__garbled.mag] $source
    lassign [own_run $source] status lines files
    list $good_status $good_files $status [lsearch -all -inline $lines *uxret_hd__own*] [lsearch -inline $lines "*failed*"] $files
} -cleanup {
    own_clean
    removeDirectory own_garbled
} -match glob -result {0 {uxret_hv__own uxret_hv__own.drc uxret_hv__own.gds uxret_hv__own.lef uxret_hv__own.mag uxret_hv__own.spice uxret_hv__own.spice} 1 {{retarget: */own_garbled/uxret_hd__own.mag:7: cannot read "rect 100 327 160"}} {uxret_hv__own: retarget failed, and no view of the cell is kept; the log is build/hv/log/uxret_hv__own.retarget.log} {}}

test make-own-nokit {a schematic with a model of no target device fails before placement and leaves no cell} -setup {
    own_clean
    set folder [makeDirectory own_nokit]
    set source [own_cell $folder sky130_fd_pr__nokit_nfet]
} -body {
    lassign [own_run $source] status lines files
    list $status [lsearch -all -inline $lines *nokit*] [lsearch -inline $lines "*sites*"] [lsearch -inline $lines "*failed*"] $files
} -cleanup {
    own_clean
    removeDirectory own_nokit
} -match glob -result {1 {{*/own_nokit/uxret_hd__own.spice:3: XMn: model sky130_fd_pr__nokit_nfet has no target device}} {} {uxret_hv__own: schematic failed, and no view of the cell is kept; the log is build/hv/log/uxret_hv__own.schematic.log} {}}

removeDirectory jog_cases
cleanupTests
