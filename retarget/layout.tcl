namespace eval retarget {
    # Magic types of the target row, by the region they belong to. A contact
    # belongs to the regions it joins, and a gate to both diffusion and poly.
    variable classes {
        diff {mvndiff mvpdiff mvnsubdiff mvpsubdiff mvnmos mvpmos
              mvndiffc mvpdiffc mvnsubdiffcont mvpsubdiffcont}
        poly {poly polycont mvnmos mvpmos}
        li   {locali mvndiffc mvpdiffc mvnsubdiffcont mvpsubdiffcont polycont viali}
        met  {metal1 viali}
    }

    # the plain drawing layer of each region, whose spacing holds between its shapes
    variable bodies {
        diff {mvndiff mvpdiff mvnsubdiff mvpsubdiff mvnmos mvpmos}
        poly {poly polycont mvnmos mvpmos}
        li   {locali}
        met  {metal1}
    }
    variable body_rules {diff {mvndiff mvndiff} poly {poly poly} li {locali locali} met {metal1 metal1}}

    # the layers that carry a node through each type; a gate carries only
    # its poly
    variable conductors {
        mvndiff diff mvpdiff diff mvnsubdiff diff mvpsubdiff diff
        mvndiffc {diff li} mvpdiffc {diff li} mvnsubdiffcont {diff li} mvpsubdiffcont {diff li}
        mvnmos poly mvpmos poly poly poly polycont {poly li}
        locali li viali {li met} metal1 met
    }

    variable gates {mvnmos mvpmos}
    variable contacts {mvndiffc mvpdiffc mvnsubdiffcont mvpsubdiffcont polycont viali}
    variable kept {poly polycont locali viali metal1}
    variable wells {nwell pwell}
}

# A length in the .mag's own unit, 5 nm at magscale 1 2.
proc retarget::units {value} {
    set nm [target::to_nm $value]
    set grid [target::to_nm [target::get grid]]
    if {$nm % $grid} {
        error "$value um is off the [target::get grid] um grid"
    }
    expr {$nm / $grid}
}

# units back to a decimal length in um, as the rule table writes them
proc retarget::um {units} {
    set nm [expr {$units * [target::to_nm [target::get grid]]}]
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    expr {$text eq "-0" ? "0" : $text}
}

# reading the source

# Magic writes the cell's unit as magscale N D, 0.01 um times N / D, and
# leaves the line out at N = D = 1. Every length comes back in 0.005 um.
proc retarget::read_mag {path} {
    if {![file readable $path]} {
        error "$path: cannot read it"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set tiles {}
    set labels {}
    set properties {}
    set uses {}
    set section ""
    set scale ""
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $path:$number
        if {$ended} {
            if {[string trim $line] ne ""} {
                error "$where: text after << end >>"
            }
            continue
        }
        if {$number == 1 && $line ne "magic"} {
            error "$path:1: not a Magic layout"
        }
        if {$number == 2 && $line ne "tech sky130A"} {
            error "$path:2: not a sky130A layout"
        }
        if {$number <= 2 || [string trim $line] eq "" || [regexp {^timestamp \d+$} $line]} {
            continue
        }
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {$scale ne ""} {
                error "$where: magscale after the cell's shapes"
            }
            if {$numerator == 0 || $denominator == 0} {
                error "$where: magscale $numerator $denominator is not a scale"
            }
            set scale [list $numerator $denominator]
            continue
        }
        if {$scale eq ""} {
            set scale {1 1}
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$section in {"" labels properties use}} {
                error "$where: a rect outside a layer"
            }
            if {$x2 <= $x1 || $y2 <= $y1} {
                error "$where: an empty rect"
            }
            if {$section ne "checkpaint"} {
                lappend tiles [list $section {*}[lmap value [list $x1 $y1 $x2 $y2] {file_units $where $scale $value}]]
            }
        } elseif {$section eq "labels" && [regexp {^([rf])label (\S+)(?: s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\d+) (.*)$} $line -> form layer x1 y1 x2 y2 - rest]} {
            if {$form eq "f"} {
                if {![regexp {^\S+ \d+ -?\d+ -?\d+ -?\d+ (\S+)$} $rest -> name]} {
                    error "$where: cannot read the font, size, rotation and offset of \"$line\""
                }
            } elseif {![regexp {^(\S+)$} $rest -> name]} {
                error "$where: cannot read \"$line\""
            }
            lassign [lmap value [list $x1 $y1 $x2 $y2] {file_units $where $scale $value}] x1 y1 x2 y2
            lappend labels [dict create layer $layer x1 $x1 y1 $y1 x2 $x2 y2 $y2 name $name port ""]
        } elseif {[regexp {^port (\d+) ([nsew]+)(?: (\S+) (\S+)(?: (\S+))?)?$} $line -> index sides use direction shape]} {
            if {![llength $labels] || $section ne "labels"} {
                error "$where: a port with no label before it"
            }
            if {[dict get [lindex $labels end] port] ne ""} {
                error "$where: a second port for one label"
            }
            if {$use eq ""} {
                set use default
                set direction default
            }
            set last [lindex $labels end]
            dict set last port [list $index $use $direction $shape]
            lset labels end $last
        } elseif {$section eq "properties" && [regexp {^string (\S+) (.*)$} $line -> name value]} {
            dict set properties $name $value
        } elseif {[regexp {^use (\S+)} $line -> name]} {
            lappend uses $name
            set section use
        } elseif {$section eq "use" && [regexp {^(transform|box|array)( -?\d+)+$} $line]} {
            continue
        } else {
            error "$where: cannot read \"$line\""
        }
    }
    if {!$ended} {
        error "$path: no << end >>, so the layout is cut off"
    }
    set box ""
    if {[dict exists $properties FIXED_BBOX]} {
        set box [dict get $properties FIXED_BBOX]
        if {[llength $box] != 4 || [llength [lmap number $box {expr {[string is integer -strict $number] ? [continue] : $number}}]]} {
            error "$path: FIXED_BBOX \"$box\" is not four numbers"
        }
        set box [lmap value $box {file_units "$path: FIXED_BBOX" $scale $value}]
    }
    dict create path $path tiles $tiles labels $labels properties $properties box $box uses $uses
}

proc retarget::file_units {where scale value} {
    lassign $scale numerator denominator
    set product [expr {2 * $numerator * $value}]
    if {$product % $denominator} {
        error "$where: $value at magscale $numerator $denominator is off the 0.005 um grid"
    }
    expr {$product / $denominator}
}

# A cell that Magic flattened keeps the outline and properties of its source.
proc retarget::flattened {layout flat} {
    foreach key {properties box path} {
        dict set flat $key [dict get $layout $key]
    }
    return $flat
}

# Target type of a source layer, or "well" for what the template redraws.
proc retarget::target_type {layer} {
    variable kept
    variable wells
    set map [target::layer_map]
    if {[dict exists $map $layer]} {
        return [dict get $map $layer]
    }
    if {$layer in $kept} {
        return $layer
    }
    if {$layer in $wells} {
        return well
    }
    error "unknown layer $layer"
}

# cell model

# Fills the arrays of the current cell from a read layout. Tiles are
# numbered; each has a type, a source box and a kind (gate, contact, label,
# frame or shape).
proc retarget::model {layout} {
    variable cell
    variable contacts
    variable gates
    array unset cell
    set cell(count) 0
    set path [dict get $layout path]

    if {[llength [dict get $layout uses]]} {
        error "$path: the layout holds a subcell; flatten it first"
    }
    if {[dict get $layout box] eq ""} {
        error "$path: no FIXED_BBOX, so the cell has no outline"
    }
    lassign [dict get $layout box] bx1 by1 bx2 by2
    set source_height [units [target::source_row row_height]]
    if {$by1 != 0 || $by2 != $source_height || $bx1 != 0} {
        error "$path: outline [dict get $layout box] is not a cell of the [target::source_row row_height] um row"
    }
    set cell(source_width) $bx2
    set cell(source_height) $source_height
    set cell(height) [units [target::get row.height]]

    set rail_half [expr {[units [target::source_row rail_width]] / 2}]
    set strip_half [expr {[units [target::get mcon.size]] / 2}]
    set frame {}

    foreach tile [dict get $layout tiles] {
        lassign $tile layer x1 y1 x2 y2
        if {[catch {target_type $layer} type]} {
            error "$path: $type"
        }
        if {$type eq "well"} {
            continue
        }
        set half [expr {$type eq "metal1" ? $rail_half : $strip_half}]
        if {$type in {locali metal1 viali}} {
            set rail ""
            foreach {edge name} [list 0 VGND $source_height VPWR] {
                if {$y1 >= $edge - $half && $y2 <= $edge + $half} {
                    set rail $name
                }
            }
            if {$rail ne ""} {
                dict lappend frame [list $rail $type] $y1 $y2
                continue
            }
        }
        set index [add_tile $type [expr {$type in $gates ? "gate" : ($type in $contacts ? "contact" : "shape")}] $x1 $y1 $x2 $y2]
        set cell($index,layer) $layer
    }

    # each rail layer becomes one full-width frame tile
    dict for {key spans} $frame {
        lassign $key rail type
        set low [tcl::mathfunc::min {*}$spans]
        set high [tcl::mathfunc::max {*}$spans]
        set index [add_tile $type frame 0 $low $cell(source_width) $high]
        set cell($index,rail) $rail
    }

    # Supplies are redrawn on the template, once each. A label that names
    # no port and lies off li1 and met1 names no pin, so it is dropped and
    # the log names it.
    set cell(supplies) {}
    set cell(dropped) {}
    set supplies {}
    foreach label [dict get $layout labels] {
        dict with label {}
        set use [expr {$port eq "" ? "default" : [lindex $port 1]}]
        if {$layer in {nwell pwell} || $use in {power ground}} {
            if {![dict exists $supplies $name] || ([dict get $supplies $name port] eq "" && $port ne "")} {
                dict set supplies $name $label
            }
            continue
        }
        if {[catch {target_type $layer} type] || $type ni {locali metal1}} {
            if {$port ne ""} {
                error "$path: port $name is on $layer, and a pin must be on li1 or metal1"
            }
            lappend cell(dropped) [list $name $layer]
            continue
        }
        set index [add_tile $type label $x1 $y1 $x2 $y2]
        set cell($index,name) $name
        set cell($index,port) $port
    }
    set cell(supplies) [dict values $supplies]
    set cell(properties) [dict get $layout properties]
}

proc retarget::add_tile {type kind x1 y1 x2 y2} {
    variable cell
    set index $cell(count)
    incr cell(count)
    set cell($index,type) $type
    set cell($index,kind) $kind
    set cell($index,box) [list $x1 $y1 $x2 $y2]
    return $index
}

proc retarget::tiles {args} {
    variable cell
    set found {}
    for {set i 0} {$i < $cell(count)} {incr i} {
        if {![llength $args] || $cell($i,kind) in $args} {
            lappend found $i
        }
    }
    return $found
}

proc retarget::regions_of {type} {
    variable classes
    set found {}
    dict for {region types} $classes {
        if {$type in $types} {
            lappend found $region
        }
    }
    return $found
}

# Two closed boxes that overlap or share an edge of some length.
proc retarget::joined {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$x >= 0 && $y >= 0 && ($x > 0 || $y > 0)}
}

proc retarget::touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# Connected shapes of each region in the source, as a component number for
# every tile in the region. Labels belong to no component.
proc retarget::components {} {
    variable cell
    variable classes
    set shapes [lmap i [tiles] {expr {$cell($i,kind) eq "label" ? [continue] : $i}}]
    dict for {region types} $classes {
        set members [lmap i $shapes {expr {$cell($i,type) in $types ? $i : [continue]}}]
        dict for {i root} [connected $members {apply {{i j} {return 1}}}] {
            set cell($i,$region) $root
        }
    }

    # the gates that each poly or diffusion shape meets
    set gates [tiles gate]
    foreach i [tiles] {
        set cell($i,gates) {}
        if {$cell($i,type) ni {poly mvndiff mvpdiff}} continue
        foreach g $gates {
            if {[touching $cell($i,box) $cell($g,box)]} {
                lappend cell($i,gates) $g
            }
        }
    }
}

# A root for each of the given tiles, shared by the tiles that a chain of
# joined source boxes links, where the command (given two tiles) allows
# each join.
proc retarget::connected {members allowed} {
    variable cell
    foreach i $members {
        set parent($i) $i
    }
    foreach i $members {
        foreach j $members {
            if {$j <= $i || ![joined $cell($i,box) $cell($j,box)] || ![{*}$allowed $i $j]} continue
            set root_i [root parent $i]
            set root_j [root parent $j]
            if {$root_i ne $root_j} {
                set parent($root_j) $root_i
            }
        }
    }
    set roots {}
    foreach i $members {
        dict set roots $i [root parent $i]
    }
    return $roots
}

proc retarget::root {name node} {
    upvar 1 $name parent
    while {$parent($node) ne $node} {
        set node $parent($node)
    }
    return $node
}

# spacing rules

# For every pair of target types, the rules that can hold between them as a
# list of {rule region}. A region means the rule holds only between
# different shapes of it.
proc retarget::rule_table {} {
    variable bodies
    variable body_rules
    variable classes
    variable rules
    array unset rules
    foreach pair [target::pairs] {
        dict with pair {
            set all [concat $first $second]
            set region ""
            dict for {name types} $bodies {
                if {[llength [lmap t $all {expr {$t in $types ? [continue] : $t}}]] == 0} {
                    set region $name
                    break
                }
            }
            set distance [units $rule]
            foreach a $first {
                foreach b $second {
                    lappend rules($a,$b) [list $distance $region]
                    if {$a ne $b} {
                        lappend rules($b,$a) [list $distance $region]
                    }
                }
            }
        }
    }
    dict for {region pair} $body_rules {
        set distance [units [target::pair_rule {*}$pair]]
        foreach a [dict get $classes $region] {
            foreach b [dict get $classes $region] {
                lappend rules($a,$b) [list $distance $region]
            }
        }
    }
}

# Least spacing between two tiles, or 0 where no rule holds. Poly and
# diffusion that both meet one gate are the two sides of that gate's
# corner, where poly.4 does not apply.
proc retarget::spacing {i j} {
    variable cell
    variable rules
    set key $cell($i,type),$cell($j,type)
    if {![info exists rules($key)]} {
        return 0
    }
    if {($cell($i,type) eq "poly") != ($cell($j,type) eq "poly")} {
        foreach gate $cell($i,gates) {
            if {$gate in $cell($j,gates)} {
                return 0
            }
        }
    }
    set least 0
    foreach rule $rules($key) {
        lassign $rule distance region
        if {$region ne "" && [info exists cell($i,$region)] && [info exists cell($j,$region)]
            && $cell($i,$region) eq $cell($j,$region)} {
            continue
        }
        set least [expr {max($least, $distance)}]
    }
    return $least
}

# least x (or y) distance that keeps two boxes a rule apart when the other
# axis leaves the given gap
proc retarget::euclid {rule gap} {
    euclid_square [expr {$rule * $rule}] $gap
}

proc retarget::least_width {type} {
    switch -- $type {
        poly { units [target::get width.poly] }
        locali { units [target::get width.locali] }
        metal1 { units [target::get width.metal1] }
        mvndiff - mvpdiff - mvnsubdiff - mvpsubdiff { units [target::get mvdiff.width] }
        default { return 0 }
    }
}

# necks

# A region of several rectangles can be narrower than any one of them where
# it steps, across the two inner corners of the step. For every pair of
# inner corners that face each other across the region in the source, the
# step keeps the region's least width, or its source width where that is
# smaller. The vertical pass holds the step's height, in full where the step
# is taller than it is wide, and the horizontal pass then holds its width at
# what the placed height leaves, so that the corners stay a width apart.
proc retarget::necks {} {
    variable cell
    variable classes
    set cell(necks) {}
    foreach {region body} {diff mvndiff poly poly li locali met metal1} {
        set types [dict get $classes $region]
        set members [lmap i [tiles gate contact shape frame] {expr {$cell($i,type) in $types ? $i : [continue]}}]
        set least [least_width $body]
        set corners [inner_corners $members]
        foreach lower $corners {
            lassign $lower x1 y1 empty1
            if {[lindex $empty1 1] > 0} continue
            set facing [dict get {{1 -1} {-1 1} {-1 -1} {1 1}} $empty1]
            foreach upper $corners {
                lassign $upper x2 y2 empty2
                if {$empty2 ne $facing || $y2 < $y1 || ($x2 - $x1) * [lindex $empty1 0] > 0 || ($x2 == $x1 && $y2 == $y1)} continue
                if {![covered $members [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2]} continue
                set dx [expr {abs($x2 - $x1)}]
                set dy [expr {$y2 - $y1}]
                set square [expr {$dx * $dx + $dy * $dy}]
                set wide [expr {$square >= $least * $least}]
                lappend cell(necks) [dict create region $region \
                    lower [lindex $lower 3] upper [lindex $upper 3] \
                    square [expr {$wide ? $least * $least : $square}] \
                    height [expr {$wide && $dy >= $dx ? $least : $dy}] \
                    order [expr {[lindex $empty1 0] > 0 ? "upper" : "lower"}]]
            }
        }
    }
}

# Inner corners of the union of the tiles, each as {x y empty edges}: the
# quadrant {sx sy} that the union leaves empty, and the two tile edges that
# meet there, the vertical one first.
proc retarget::inner_corners {members} {
    variable cell
    set points {}
    foreach i $members {
        lassign $cell($i,box) ix1 iy1 ix2 iy2
        foreach j $members {
            lassign $cell($j,box) jx1 jy1 jx2 jy2
            foreach x [list $ix1 $ix2] {
                if {$x < $jx1 || $x > $jx2} continue
                foreach y [list $jy1 $jy2] {
                    if {$y >= $iy1 && $y <= $iy2} {
                        dict set points [list $x $y] 1
                    }
                }
            }
        }
    }
    set corners {}
    foreach point [dict keys $points] {
        lassign $point x y
        set empty {}
        set owners {}
        foreach quadrant {{1 1} {-1 1} {-1 -1} {1 -1}} {
            set owner [quadrant_owner $members $x $y {*}$quadrant]
            if {$owner eq ""} {
                lappend empty $quadrant
            }
            dict set owners $quadrant $owner
        }
        if {[llength $empty] != 1} continue
        lassign [lindex $empty 0] sx sy
        set vertical [dict get $owners [list [expr {-$sx}] $sy]].[expr {$sx > 0 ? "r" : "l"}]
        set horizontal [dict get $owners [list $sx [expr {-$sy}]]].[expr {$sy > 0 ? "t" : "b"}]
        lappend corners [list $x $y [lindex $empty 0] [list $vertical $horizontal]]
    }
    lsort -integer -index 0 [lsort -integer -index 1 $corners]
}

# a tile that covers the quadrant {sx sy} next to a point, or ""
proc retarget::quadrant_owner {members x y sx sy} {
    variable cell
    foreach i $members {
        lassign $cell($i,box) x1 y1 x2 y2
        if {($sx > 0 ? $x1 <= $x && $x < $x2 : $x1 < $x && $x <= $x2)
            && ($sy > 0 ? $y1 <= $y && $y < $y2 : $y1 < $y && $y <= $y2)} {
            return $i
        }
    }
    return ""
}

# Whether the tiles cover a box. A box of no width or height is a segment,
# covered when the tiles cover both sides of it.
proc retarget::covered {members x1 y1 x2 y2} {
    if {$x1 == $x2} {
        return [expr {[covered $members [expr {$x1 - 1}] $y1 $x1 $y2] && [covered $members $x1 $y1 [expr {$x1 + 1}] $y2]}]
    }
    if {$y1 == $y2} {
        return [expr {[covered $members $x1 [expr {$y1 - 1}] $x2 $y1] && [covered $members $x1 $y1 $x2 [expr {$y1 + 1}]]}]
    }
    variable cell
    set xs [list $x1 $x2]
    set near {}
    foreach i $members {
        lassign $cell($i,box) ix1 iy1 ix2 iy2
        if {$ix2 <= $x1 || $ix1 >= $x2 || $iy2 <= $y1 || $iy1 >= $y2} continue
        lappend near $i
        lappend xs [expr {max($ix1, $x1)}] [expr {min($ix2, $x2)}]
    }
    set xs [lsort -integer -unique $xs]
    foreach from [lrange $xs 0 end-1] to [lrange $xs 1 end] {
        set spans {}
        foreach i $near {
            lassign $cell($i,box) ix1 iy1 ix2 iy2
            if {$ix1 <= $from && $ix2 >= $to} {
                lappend spans [list $iy1 $iy2]
            }
        }
        if {[covered_to $spans $y1] < $y2} {
            return 0
        }
    }
    return 1
}

# The arcs of the necks along one axis. In x the width is what the placed
# height leaves of the neck, and the frame is fixed, so no neck may end on it.
proc retarget::neck_arcs {axis} {
    variable cell
    foreach neck $cell(necks) {
        dict with neck {}
        lassign $lower lower_x lower_y
        lassign $upper upper_x upper_y
        if {$axis eq "y"} {
            if {$height > 0} {
                graph::at_least $lower_y $upper_y $height "(least width of a step)"
            }
            continue
        }
        foreach edge [list $lower_x $upper_x] {
            if {$cell([lindex [split $edge .] 0],kind) eq "frame"} {
                error "a step of the [dict get $neck region] region ends on a rail, which has no place in x"
            }
        }
        set placed [expr {[edge_value $upper_y] - [edge_value $lower_y]}]
        set width [euclid_square $square $placed]
        if {$width == 0} continue
        if {$order eq "upper"} {
            graph::at_least $upper_x $lower_x $width "(least width of a step)"
        } else {
            graph::at_least $lower_x $upper_x $width "(least width of a step)"
        }
    }
}

# how far spans {low high} taken together run on from a start
proc retarget::covered_to {spans start} {
    set reached $start
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        if {$low > $reached} break
        set reached [expr {max($reached, $high)}]
    }
    return $reached
}

# placed y of an edge such as 12.t
proc retarget::edge_value {edge} {
    variable cell
    lassign [split $edge .] i side
    expr {$side eq "t" ? $cell($i,y2) : $cell($i,y1)}
}

# least distance along one axis that, with the gap along the other, reaches
# the square root of the given square
proc retarget::euclid_square {square gap} {
    set gap [expr {max($gap, 0)}]
    if {$gap * $gap >= $square} {
        return 0
    }
    set rest [expr {$square - $gap * $gap}]
    set root [expr {isqrt($rest)}]
    if {$root * $root < $rest} {
        incr root
    }
    return $root
}

# The source window of the poly contact window's height that holds the
# most contacts whole, lowest first on a tie, and the contacts outside it.
proc retarget::window_misses {room} {
    variable cell
    set contacts [lmap i [tiles contact] {expr {$cell($i,type) eq "polycont" ? $i : [continue]}}]
    set best ""
    foreach i $contacts {
        set low [lindex $cell($i,box) 1]
        set outside {}
        foreach j $contacts {
            lassign $cell($j,box) x1 y1 x2 y2
            if {$y1 < $low || $y2 > $low + $room} {
                lappend outside $j
            }
        }
        if {$best eq "" || [llength $outside] < [llength [lindex $best 1]] ||
                ([llength $outside] == [llength [lindex $best 1]] && $low < [lindex $best 0])} {
            set best [list $low $outside]
        }
    }
    lassign $best low outside
    set outside [lsort -command [list compare_place] $outside]
    list $low $outside
}

proc retarget::compare_place {a b} {
    variable cell
    lassign $cell($a,box) ax1 ay1
    lassign $cell($b,box) bx1 by1
    expr {$ay1 != $by1 ? ($ay1 < $by1 ? -1 : 1) : ($ax1 < $bx1 ? -1 : ($ax1 > $bx1 ? 1 : 0))}
}

# device sizes

# W of a target device: the source W times the polarity's factor, down to
# the grid, and at least the smallest model bin
proc retarget::device_width {type source_width} {
    set polarity [expr {$type eq "mvnmos" ? "n" : "p"}]
    set grid [target::to_nm [target::get grid]]
    set factor [target::to_nm [target::get width_factor.$polarity]]
    set nm [expr {$source_width * $grid * $factor / 1000}]
    set nm [expr {$nm - $nm % $grid}]
    expr {max($nm, [target::to_nm [target::get gate.width]]) / $grid}
}

proc retarget::device_length {source_length} {
    expr {max($source_length, [units [target::get gate.length]])}
}

# vertical placement

# Source spans that land on fixed places of the target row, as sorted
# {source_low source_high target_low target_high what}.
proc retarget::features {} {
    variable cell
    set spans {}
    foreach {what types} {
        "n devices" mvnmos
        "p devices" mvpmos
        "p taps" {mvpsubdiff mvpsubdiffcont}
        "n taps" {mvnsubdiff mvnsubdiffcont}
        "poly contacts" polycont
    } {
        set low ""
        set high ""
        foreach i [tiles gate contact shape] {
            if {$cell($i,type) ni $types} continue
            lassign $cell($i,box) x1 y1 x2 y2
            if {$low eq "" || $y1 < $low} { set low $y1 }
            if {$high eq "" || $y2 > $high} { set high $y2 }
        }
        if {$low eq ""} continue
        set height [expr {$high - $low}]
        switch -- $what {
            "n devices" {
                set bottom [units [target::get band.ndevice.bottom]]
                set target [list $bottom [expr {$bottom + [scaled n $height]}]]
            }
            "p devices" {
                set top [units [target::get band.pdevice.top]]
                set target [list [expr {$top - [scaled p $height]}] $top]
            }
            "p taps" {
                set target [list [units [target::get band.ptap.bottom]] [units [target::get band.ptap.top]]]
            }
            "n taps" {
                set target [list [units [target::get band.ntap.bottom]] [units [target::get band.ntap.top]]]
            }
            "poly contacts" {
                set window_low [units [target::get polycont.low]]
                set room [expr {[units [target::get polycont.high]] - $window_low}]
                if {$height > $room} {
                    lassign [window_misses $room] low outside
                    error "the poly contacts span [um $height] um in y, more than the [um $room] um window of the target row, and these lie outside the source window y [um $low] to [um [expr {$low + $room}]] um that holds the most of them: [join [lmap i $outside {describe $i}] {, }]"
                }
                set bottom [expr {$window_low + ($room - $height) / 2}]
                set target [list $bottom [expr {$bottom + $height}]]
            }
        }
        lappend spans [list $low $high {*}$target $what]
    }
    lappend spans [list 0 0 0 0 "bottom edge"]
    lappend spans [list $cell(source_height) $cell(source_height) $cell(height) $cell(height) "top edge"]
    set spans [lsort -integer -index 0 $spans]

    set last ""
    foreach span $spans {
        if {$last ne ""} {
            if {[lindex $span 0] < [lindex $last 1] || [lindex $span 2] < [lindex $last 3]} {
                error "the [lindex $last 4] and the [lindex $span 4] overlap in y, so the rows cannot be mapped apart"
            }
        }
        set last $span
    }
    return $spans
}

proc retarget::scaled {polarity height} {
    set factor [target::to_nm [target::get width_factor.$polarity]]
    expr {($height * $factor + 500) / 1000}
}

# The band map. Inside a feature a y scales with it. In a gap that grows,
# the lower half moves with the feature below and the upper half with the
# one above, so short shapes next to a feature keep their size; a gap that
# shrinks scales.
proc retarget::map_y {spans y} {
    set below ""
    foreach span $spans {
        lassign $span s1 s2 t1 t2
        if {$y >= $s1 && $y <= $s2} {
            if {$s2 == $s1} {
                return $t1
            }
            return [expr {$t1 + (2 * ($y - $s1) * ($t2 - $t1) + ($s2 - $s1)) / (2 * ($s2 - $s1))}]
        }
        if {$y < $s1} {
            if {$below eq ""} {
                return [expr {$y - $s1 + $t1}]
            }
            lassign $below - a_s - a_t
            set source_gap [expr {$s1 - $a_s}]
            set target_gap [expr {$t1 - $a_t}]
            if {$target_gap >= $source_gap} {
                if {2 * ($y - $a_s) <= $source_gap} {
                    return [expr {$y - $a_s + $a_t}]
                }
                return [expr {$y - $s1 + $t1}]
            }
            return [expr {$a_t + (2 * ($y - $a_s) * $target_gap + $source_gap) / (2 * $source_gap)}]
        }
        set below $span
    }
    lassign $below - s2 - t2
    expr {$y - $s2 + $t2}
}

proc retarget::place_y {} {
    variable cell
    set spans [features]
    graph::reset
    foreach i [tiles] {
        lassign $cell($i,box) x1 y1 x2 y2
        graph::edge $i.b $y1
        graph::edge $i.t $y2
    }
    array unset anchor

    # devices take their new W from the edge nearer their rail
    foreach i [tiles gate] {
        lassign $cell($i,box) x1 y1 x2 y2
        set width [device_width $cell($i,type) [expr {$y2 - $y1}]]
        set cell($i,w) $width
        graph::tie $i.b $i.t $width "(the W of a device)"
        if {$cell($i,type) eq "mvnmos"} {
            set anchor($i.b) [map_y $spans $y1]
        } else {
            set anchor($i.b) [expr {[map_y $spans $y2] - $width}]
        }
    }

    contact_columns $spans anchor

    foreach i [tiles contact label] {
        lassign $cell($i,box) x1 y1 x2 y2
        set height [expr {$y2 - $y1}]
        if {[is_pin $i]} {
            set height [expr {max($height, [units [target::get mcon.size]])}]
        }
        graph::tie $i.b $i.t $height "(a fixed size)"
    }
    # the rails and their contact rows, redrawn on the target edges
    foreach i [tiles frame] {
        set edge [expr {$cell($i,rail) eq "VGND" ? 0 : $cell(height)}]
        set half [expr {[units [target::get [expr {$cell($i,type) eq "metal1" ? "rail.width" : "mcon.size"}]]] / 2}]
        set anchor($i.b) [expr {$edge - $half}]
        set anchor($i.t) [expr {$edge + $half}]
    }

    relations y
    overhangs y
    labels_inside y
    # diffusion heights follow the gates and contacts
    foreach i [tiles shape] {
        lassign $cell($i,box) x1 y1 x2 y2
        set height [expr {$y2 - $y1}]
        if {"diff" in [regions_of $cell($i,type)]} {
            set height 0
        }
        graph::at_least $i.b $i.t [expr {min($height, [least_width $cell($i,type)])}] "(least width)"
    }
    spacings y
    neck_arcs y

    hints $spans hints
    set ceilings [graph::ceilings [array get anchor]]
    pin_tracks $ceilings hints anchor
    set ceilings [graph::ceilings [array get anchor]]

    # anchors are fixed; every other edge goes to its mapped place or as far
    # below it as the anchors above need
    foreach i [tiles] {
        lassign $cell($i,box) x1 y1 x2 y2
        foreach side {b t} source [list $y1 $y2] {
            set edge $i.$side
            if {[info exists anchor($edge)]} {
                graph::bound $edge $anchor($edge)
                continue
            }
            lassign [graph::find $edge] root shift
            set hint $hints($edge)
            if {[dict exists $ceilings $root]} {
                set hint [expr {min($hint, [dict get $ceilings $root] + $shift)}]
            }
            graph::bound $edge $hint
        }
    }
    set values [graph::solve]

    foreach i [tiles] {
        set cell($i,y1) [graph::value $values $i.b]
        set cell($i,y2) [graph::value $values $i.t]
    }
    foreach edge [array names anchor] {
        set placed [graph::value $values $edge]
        if {$placed != $anchor($edge)} {
            lassign [split $edge .] i side
            error "[describe $i] does not fit the row: it must sit at y [um $anchor($edge)] um and is pushed to [um $placed] um by [graph::chain $edge]"
        }
    }
    foreach i [tiles gate] {
        set band [expr {$cell($i,type) eq "mvnmos" ? "ndevice" : "pdevice"}]
        set bottom [units [target::get band.$band.bottom]]
        set top [units [target::get band.$band.top]]
        if {$cell($i,y1) < $bottom || $cell($i,y2) > $top} {
            error "[describe $i] becomes [um $cell($i,w)] um wide and lands at y [um $cell($i,y1)] to [um $cell($i,y2)] um, outside the device band [target::get band.$band.bottom] to [target::get band.$band.top] um"
        }
    }
    set low [units [target::get polycont.low]]
    set high [units [target::get polycont.high]]
    foreach i [tiles contact] {
        if {$cell($i,type) eq "polycont" && ($cell($i,y1) < $low || $cell($i,y2) > $high)} {
            error "[describe $i] lies outside the poly contact window [target::get polycont.low] to [target::get polycont.high] um"
        }
    }
}

# Where each edge would go by the band map. A shape with one edge in a
# feature keeps its source height from that edge, so an end cap or a pad
# stays with its device; a shape in a gap moves as a whole.
proc retarget::hints {spans name} {
    variable cell
    upvar 1 $name hint
    foreach i [tiles] {
        lassign $cell($i,box) x1 y1 x2 y2
        set low [in_feature $spans $y1]
        set high [in_feature $spans $y2]
        if {$low && $high} {
            set hint($i.b) [map_y $spans $y1]
            set hint($i.t) [map_y $spans $y2]
        } elseif {$low} {
            set hint($i.b) [map_y $spans $y1]
            set hint($i.t) [expr {$hint($i.b) + $y2 - $y1}]
        } elseif {$high} {
            set hint($i.t) [map_y $spans $y2]
            set hint($i.b) [expr {$hint($i.t) - $y2 + $y1}]
        } elseif {[gap_of $spans $y1] == [gap_of $spans $y2]} {
            set centre [expr {($y1 + $y2) / 2}]
            set shift [expr {[map_y $spans $centre] - $centre}]
            set hint($i.b) [expr {$y1 + $shift}]
            set hint($i.t) [expr {$y2 + $shift}]
        } else {
            set hint($i.b) [map_y $spans $y1]
            set hint($i.t) [map_y $spans $y2]
        }
    }
}

proc retarget::in_feature {spans y} {
    foreach span $spans {
        if {$y >= [lindex $span 0] && $y <= [lindex $span 1]} {
            return 1
        }
    }
    return 0
}

proc retarget::gap_of {spans y} {
    set index 0
    foreach span $spans {
        if {$y < [lindex $span 0]} break
        incr index
    }
    return $index
}

# Each pin is anchored on the met1 track nearest its mapped place among
# those that clear the rails and that the anchors above leave room for. On
# a tie the lower track wins.
proc retarget::pin_tracks {ceilings name anchor_name} {
    variable cell
    upvar 1 $name hint $anchor_name anchor
    set offset [units [target::get met1.offset]]
    set pitch [units [target::get met1.pitch]]
    set half [expr {[units [target::get mcon.size]] / 2}]
    set rail [expr {[units [target::get rail.width]] / 2}]
    foreach i [tiles label] {
        if {![is_pin $i]} continue
        lassign [graph::find $i.t] root shift
        lassign $cell($i,box) x1 y1 x2 y2
        set size [expr {max($y2 - $y1, 2 * $half)}]
        set ceiling [expr {[dict exists $ceilings $root] ? [dict get $ceilings $root] + $shift : $cell(height)}]
        set centre [expr {($hint($i.b) + $hint($i.t)) / 2}]
        set best ""
        for {set track $offset} {$track < $cell(height)} {incr track $pitch} {
            if {$track - $half < $rail || $track + $half > $cell(height) - $rail || $track + $half > $ceiling} continue
            set distance [expr {abs($track - $centre)}]
            if {$best eq "" || $distance < $nearest} {
                set best $track
                set nearest $distance
            }
        }
        if {$best eq ""} {
            error "pin $cell($i,name) has no met1 track below y [um $ceiling] um"
        }
        set cell($i,track) $best
        set anchor($i.b) [expr {$best + $half - $size}]
    }
}

# Contacts in a diffusion are laid out again across its new height, as many
# as the source column has. licon.5c goes in y where the column fits it and
# in x otherwise.
proc retarget::contact_columns {spans anchor_name} {
    variable cell
    upvar 1 $anchor_name anchor
    set size [units [target::get licon.size]]
    set pitch [expr {$size + [units [target::pair_rule mvndiffc mvndiffc]]}]
    set columns {}
    foreach i [tiles contact] {
        if {$cell($i,type) in {polycont viali}} continue
        lassign $cell($i,box) x1 y1 x2 y2
        dict lappend columns [list $cell($i,diff) $x1 $x2] $i
    }
    dict for {column members} $columns {
        lassign $column component x1 x2
        set members [lsort -command [list apply {{a b} {
            expr {[lindex $::retarget::cell($a,box) 1] - [lindex $::retarget::cell($b,box) 1]}
        }}] $members]

        # the diffusion across the column, and where its ends go
        set extents {}
        foreach j [tiles gate contact shape] {
            if {![info exists cell($j,diff)] || $cell($j,diff) ne $component} continue
            lassign $cell($j,box) jx1 jy1 jx2 jy2
            if {$jx1 <= $x1 && $jx2 >= $x2} {
                lappend extents [list $jy1 $jy2]
            }
        }
        lassign [cover $extents [lindex $cell([lindex $members 0],box) 1]] low high
        set ends {}
        foreach end [list $low $high] side {1 3} {
            set placed [map_y $spans $end]
            foreach g [tiles gate] {
                if {$cell($g,diff) ne $component} continue
                lassign $cell($g,box) gx1 gy1 gx2 gy2
                if {$gy1 == $end} {
                    set placed $anchor($g.b)
                } elseif {$gy2 == $end} {
                    set placed [expr {$anchor($g.b) + $cell($g,w)}]
                }
            }
            lappend ends $placed
        }
        lassign $ends bottom top
        set room [expr {$top - $bottom}]
        set count [llength $members]
        set stack [expr {$count * $size + ($count - 1) * ($pitch - $size)}]

        if {[string match *sub* $cell([lindex $members 0],type)]} {
            set enclosure_y [units [target::get tapc.enclosure]]
            set enclosure_x 0
            if {$stack + 2 * $enclosure_y > $room} {
                error "$count tap contacts need [um [expr {$stack + 2 * $enclosure_y}]] um of tap and the tap band holds [um $room] um"
            }
        } else {
            if {[catch {target::contact_enclosures [um $room] $count} enclosures]} {
                error "[describe [lindex $members 0]]: $enclosures"
            }
            lassign $enclosures enclosure_x enclosure_y
            set enclosure_x [units $enclosure_x]
            set enclosure_y [units $enclosure_y]
        }
        set start [expr {$bottom + $enclosure_y + ($room - $stack - 2 * $enclosure_y) / 2}]
        foreach j $members {
            set anchor($j.b) $start
            set cell($j,enclosure_x) $enclosure_x
            incr start $pitch
        }
    }
}

# Spans {low high id} merged where they overlap or meet, as sorted
# {low high first last}: the id of the span that starts each run and of the
# one that reaches its top.
proc retarget::runs {spans} {
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high id
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            if {$high > [lindex $merged end 1]} {
                lset merged end 1 $high
                lset merged end 3 $id
            }
        } else {
            lappend merged [list $low $high $id $id]
        }
    }
    return $merged
}

# the merged span of a list of spans that holds a point
proc retarget::cover {spans point} {
    foreach run [runs $spans] {
        lassign $run low high
        if {$point >= $low && $point <= $high} {
            return [list $low $high]
        }
    }
    error "no diffusion around the contact at y [um $point] um"
}

# the least position at or above the given one where a pin of the given
# size covers a track crossing
proc retarget::on_track {offset pitch size position} {
    set half [expr {[units [target::get mcon.size]] / 2}]
    set track [expr {$offset + $pitch * int(ceil(double($position + $half - $offset) / $pitch))}]
    expr {max($position, $track + $half - $size)}
}

proc retarget::is_pin {i} {
    variable cell
    expr {$cell($i,kind) eq "label" && $cell($i,port) ne "" && [lindex $cell($i,port) 1] in {signal default}}
}

proc retarget::describe {i} {
    variable cell
    lassign $cell($i,box) x1 y1 x2 y2
    if {$cell($i,kind) eq "label"} {
        return "label $cell($i,name)"
    }
    set layer [expr {[info exists cell($i,layer)] ? $cell($i,layer) : $cell($i,type)}]
    return "$layer at ([um $x1], [um $y1]) in the source"
}

# Order and coincidence of touching tiles of one region, along one axis.
proc retarget::relations {axis} {
    variable cell
    set sides [expr {$axis eq "x" ? {l r} : {b t}}]
    set column [expr {$axis eq "x" ? 0 : 1}]
    set all [tiles]
    if {$axis eq "x"} {
        set all [lmap i $all {expr {$cell($i,kind) eq "frame" ? [continue] : $i}}]
    }
    foreach i $all {
        set regions($i) [regions_of $cell($i,type)]
    }
    foreach i $all {
        foreach j $all {
            if {$j <= $i} continue
            set shared 0
            foreach region $regions($i) {
                if {$region in $regions($j)} { set shared 1 }
            }
            if {!$shared || ![touching $cell($i,box) $cell($j,box)]} continue
            if {$cell($i,kind) eq "label" || $cell($j,kind) eq "label"} continue
            foreach side_i $sides offset_i [list $column [expr {$column + 2}]] {
                set source_i [lindex $cell($i,box) $offset_i]
                foreach side_j $sides offset_j [list $column [expr {$column + 2}]] {
                    set source_j [lindex $cell($j,box) $offset_j]
                    if {$source_i == $source_j} {
                        graph::tie $i.$side_i $j.$side_j 0 "(edges that meet in the source)"
                    } elseif {$source_i < $source_j} {
                        graph::at_least $i.$side_i $j.$side_j 0
                    } else {
                        graph::at_least $j.$side_j $i.$side_i 0
                    }
                }
            }
        }
    }
}

# A label may slide along the run of shapes it lies on but not leave it.
# The run is every shape of the label's layer, contacts included, that
# overlaps the label across the axis and joins up along it. In x the
# overlap is taken at the placed y, because a pin moved onto a track in y
# may have left some of the shapes it lay on in the source.
proc retarget::labels_inside {axis} {
    variable cell
    lassign [expr {$axis eq "x" ? {l r 0 2} : {b t 1 3}}] low high first second
    foreach i [tiles label] {
        set box $cell($i,box)
        set region [regions_of $cell($i,type)]
        set run {}
        foreach j [tiles shape contact] {
            if {$region ni [regions_of $cell($j,type)]} continue
            set other $cell($j,box)
            if {$axis eq "x"} {
                set overlap [expr {min($cell($i,y2), $cell($j,y2)) - max($cell($i,y1), $cell($j,y1))}]
            } else {
                set overlap [expr {min([lindex $box 2], [lindex $other 2]) - max([lindex $box 0], [lindex $other 0])}]
            }
            if {$overlap <= 0} continue
            lappend run [list [lindex $other $first] [lindex $other $second] $j]
        }
        foreach span [runs $run] {
            lassign $span a b bottom top
            if {$a <= [lindex $box $first] && $b >= [lindex $box $second]} {
                graph::at_least $bottom.$low $i.$low 0 "(a label on its shape)"
                graph::at_least $i.$high $top.$high 0 "(a label on its shape)"
            }
        }
    }
}

# Spacing arcs along one axis. In y they cover the pairs that overlap in x
# in the source; in x the pairs apart in x, reduced by the y gap already
# placed so that the corners are legal.
proc retarget::spacings {axis} {
    variable cell
    set all [lmap i [tiles] {expr {$cell($i,kind) eq "label" ? [continue] : $i}}]
    if {$axis eq "x"} {
        set all [lmap i $all {expr {$cell($i,kind) eq "frame" ? [continue] : $i}}]
    }
    foreach i $all {
        lassign $cell($i,box) ix1 iy1 ix2 iy2
        foreach j $all {
            if {$j <= $i} continue
            lassign $cell($j,box) jx1 jy1 jx2 jy2
            if {$ix1 <= $jx2 && $jx1 <= $ix2 && $iy1 <= $jy2 && $jy1 <= $iy2} continue
            set rule [spacing $i $j]
            if {$rule == 0} continue
            if {$axis eq "y"} {
                if {$ix1 > $jx2 || $jx1 > $ix2} continue
                if {$iy2 < $jy1} {
                    graph::at_least $i.t $j.b $rule "(spacing)"
                } else {
                    graph::at_least $j.t $i.b $rule "(spacing)"
                }
                continue
            }
            if {$ix1 <= $jx2 && $jx1 <= $ix2} continue
            set gap [expr {max($cell($i,y1), $cell($j,y1)) - min($cell($i,y2), $cell($j,y2))}]
            set distance [euclid $rule $gap]
            if {$distance == 0} continue
            if {$ix2 < $jx1} {
                graph::at_least $i.r $j.l $distance "(spacing)"
            } else {
                graph::at_least $j.r $i.l $distance "(spacing)"
            }
        }
    }
}

# horizontal compaction

proc retarget::place_x {} {
    variable cell
    graph::reset
    set shapes [lmap i [tiles] {expr {$cell($i,kind) eq "frame" ? [continue] : $i}}]
    foreach i $shapes {
        lassign $cell($i,box) x1 y1 x2 y2
        graph::edge $i.l $x1
        graph::edge $i.r $x2
    }

    foreach i $shapes {
        lassign $cell($i,box) x1 y1 x2 y2
        set width [expr {$x2 - $x1}]
        switch -- $cell($i,kind) {
            gate {
                graph::tie $i.l $i.r [device_length $width] "(the L of a device)"
            }
            contact {
                graph::tie $i.l $i.r $width "(a fixed size)"
            }
            label {
                if {[is_pin $i]} {
                    set width [expr {max($width, [units [target::get mcon.size]])}]
                    graph::snap $i.l [list retarget::on_track [units [target::get vertical.offset]] [units [target::get vertical.pitch]] $width]
                }
                graph::tie $i.l $i.r $width "(a fixed size)"
            }
            shape {
                set least [least_width $cell($i,type)]
                if {[lone $i]} {
                    set least [expr {max($least, [area_width $cell($i,type) [expr {$cell($i,y2) - $cell($i,y1)}]])}]
                }
                graph::at_least $i.l $i.r [expr {min($width, $least)}] "(least width)"
            }
        }
    }
    relations x
    labels_inside x
    enclosures
    overhangs x
    spacings x
    neck_arcs x

    foreach i $shapes {
        if {$cell($i,kind) ne "label"} {
            graph::bound $i.l [units [target::get keepout.$cell($i,type)]]
        }
    }

    # Each hardening row is left out in turn and kept alone in turn, and
    # the whole table is left out, so that the log can say which rows set
    # the width. The cell as kept is solved last.
    set common [graph::arcs]
    set all $cell(hardening_arcs)
    set cell(sites_without) {}
    set cell(sites_alone) {}
    set cell(sites_without_table) ""
    dict for {row arcs} $all {
        graph::set_arcs [concat $common {*}[dict values [dict remove $all $row]]]
        dict set cell(sites_without) $row [sites $shapes [graph::solve]]
        graph::set_arcs [concat $common $arcs]
        dict set cell(sites_alone) $row [sites $shapes [graph::solve]]
    }
    if {[dict size $all]} {
        graph::set_arcs $common
        set cell(sites_without_table) [sites $shapes [graph::solve]]
    }
    graph::set_arcs [concat $common {*}[dict values $all]]
    set values [graph::solve]

    foreach i $shapes {
        set cell($i,x1) [graph::value $values $i.l]
        set cell($i,x2) [graph::value $values $i.r]
        if {$cell($i,x1) < 0} {
            error "[describe $i] has no place in x: nothing holds it inside the cell"
        }
    }
    set cell(sites) [sites $shapes $values]
    set cell(width) [expr {$cell(sites) * [units [target::get site.width]]}]
    foreach i [tiles frame] {
        set cell($i,x1) 0
        set cell($i,x2) $cell(width)
    }
}

# whole sites up to the right edge of the placed shapes and their keep-outs
proc retarget::sites {shapes values} {
    variable cell
    set right 0
    foreach i $shapes {
        set keepout [expr {$cell($i,kind) eq "label" ? 0 : [units [target::get keepout.$cell($i,type)]]}]
        set right [expr {max($right, [graph::value $values $i.r] + $keepout)}]
    }
    set site [units [target::get site.width]]
    expr {max(1, ($right + $site - 1) / $site)}
}

# whether a tile is a whole shape of its own, with nothing else of its region
proc retarget::lone {i} {
    variable cell
    foreach region [regions_of $cell($i,type)] {
        foreach j [tiles gate contact shape frame] {
            if {$j != $i && [info exists cell($j,$region)] && $cell($j,$region) eq $cell($i,$region)} {
                return 0
            }
        }
    }
    return 1
}

# width that a lone li1 or metal1 shape of the placed height needs for its least area
proc retarget::area_width {type height} {
    if {$type ni {locali metal1} || $height <= 0} {
        return 0
    }
    set grid [target::to_nm [target::get grid]]
    set area [expr {round([target::get area.$type] * 1000000)}]
    set nm [expr {($area + $height * $grid - 1) / ($height * $grid)}]
    expr {($nm + $grid - 1) / $grid}
}

# A diffusion contact next to the end of its diffusion keeps the enclosure
# in x that its column chose.
proc retarget::enclosures {} {
    variable cell
    foreach c [tiles contact] {
        if {![info exists cell($c,enclosure_x)] || $cell($c,enclosure_x) == 0} continue
        lassign $cell($c,box) cx1 cy1 cx2 cy2
        foreach t [tiles shape] {
            if {![info exists cell($t,diff)] || $cell($t,diff) ne $cell($c,diff)} continue
            lassign $cell($t,box) tx1 ty1 tx2 ty2
            if {min($ty2, $cy2) - max($ty1, $cy1) <= 0} continue
            if {$tx2 == $cx1 && ![neighbour $t left]} {
                graph::at_least $t.l $c.l $cell($c,enclosure_x) "(contact enclosure)"
            }
            if {$tx1 == $cx2 && ![neighbour $t right]} {
                graph::at_least $c.r $t.r $cell($c,enclosure_x) "(contact enclosure)"
            }
        }
    }
}

# A contact drawn over a larger li1, poly or met1 shape keeps, on each side
# where the shape runs past it in the source, that overhang up to the
# layer's enclosure in one direction. Magic saves such a shape as strips
# round the contact, whose own widths hold it, but a cell written by hand
# may draw one rectangle under the contact.
proc retarget::overhangs {axis} {
    variable cell
    lassign [expr {$axis eq "x" ? {l r 0 2} : {b t 1 3}}] low high first second
    set shapes [tiles shape]
    foreach c [tiles contact] {
        foreach t $shapes {
            set rule [overhang_rule $cell($c,type) $cell($t,type)]
            if {$rule == 0 || ![overlapping $cell($c,box) $cell($t,box)]} continue
            set below [expr {[lindex $cell($c,box) $first] - [lindex $cell($t,box) $first]}]
            set above [expr {[lindex $cell($t,box) $second] - [lindex $cell($c,box) $second]}]
            if {$below > 0} {
                graph::at_least $t.$low $c.$low [expr {min($below, $rule)}] "(contact enclosure)"
            }
            if {$above > 0} {
                graph::at_least $c.$high $t.$high [expr {min($above, $rule)}] "(contact enclosure)"
            }
        }
    }
}

proc retarget::overhang_rule {contact shape} {
    if {$shape eq "locali" && $contact in {mvndiffc mvpdiffc mvnsubdiffcont mvpsubdiffcont polycont}} {
        return [units [target::get li.enclosure_one_axis]]
    }
    if {$shape eq "poly" && $contact eq "polycont"} {
        return [units [target::get polycont.enclosure_one_axis]]
    }
    if {$shape eq "metal1" && $contact eq "viali"} {
        return [units [target::get mcon.enclosure_one_axis]]
    }
    return 0
}

# whether diffusion of the same shape continues past one side of a tile
proc retarget::neighbour {t side} {
    variable cell
    lassign $cell($t,box) tx1 ty1 tx2 ty2
    foreach u [tiles gate contact shape] {
        if {$u == $t || ![info exists cell($u,diff)] || $cell($u,diff) ne $cell($t,diff)} continue
        lassign $cell($u,box) ux1 uy1 ux2 uy2
        if {min($ty2, $uy2) - max($ty1, $uy1) <= 0} continue
        if {($side eq "left" && $ux2 == $tx1) || ($side eq "right" && $ux1 == $tx2)} {
            return 1
        }
    }
    return 0
}

# hardening

# The rows of a hardening table, each a dict of its line, its two nodes,
# its separation in units and its words as written.
proc retarget::read_hardening {path} {
    variable hardening {}
    target::evaluate $path {pair retarget::hardening_row} ::retarget::hardening_line
    if {![llength $hardening]} {
        error "$path: the hardening table has no rows"
    }
    return $hardening
}

proc retarget::hardening_row {args} {
    variable hardening
    variable hardening_line
    if {[llength $args] ni {3 5}} {
        error "pair: expects NODE NODE SEPARATION and, optionally, a diffusion type (p or n) for each node, got [llength $args] words"
    }
    lassign $args first second separation
    if {[catch {units $separation} distance] || $distance <= 0} {
        error "pair $first $second: the separation $separation is not a positive length on the grid"
    }
    set types [lrange $args 3 end]
    foreach type $types {
        if {$type ni {p n}} {
            error "pair $first $second: diffusion type $type is neither p nor n"
        }
    }
    if {$first eq $second} {
        error "pair $first $second: a node is paired with itself"
    }
    lappend hardening [dict create line $hardening_line first $first second $second \
        separation $distance types $types words [join $args]]
}

# Electrical nodes of the source, traced through diffusion, contacts, li1
# and met1 but not across a gate, so that a device does not join its source
# to its drain. Each tile gets cell(I,node).
proc retarget::nodes {} {
    variable cell
    dict for {i root} [connected [tiles gate contact shape frame] retarget::conduct] {
        set cell($i,node) $root
    }
}

# whether two tiles share a layer that carries a node
proc retarget::conduct {i j} {
    variable cell
    variable conductors
    foreach layer [dict get $conductors $cell($i,type)] {
        if {$layer in [dict get $conductors $cell($j,type)]} {
            return 1
        }
    }
    return 0
}

# The nodes whose shapes a label overlaps on its own layer, at its source
# place or at its placed one.
proc retarget::label_nodes {i where} {
    variable cell
    variable conductors
    set layer [dict get $conductors $cell($i,type)]
    set found {}
    foreach j [tiles shape contact frame] {
        if {$layer ni [dict get $conductors $cell($j,type)]} continue
        if {$where eq "source"} {
            set touch [overlapping $cell($i,box) $cell($j,box)]
        } else {
            set touch [overlapping [list $cell($i,x1) $cell($i,y1) $cell($i,x2) $cell($i,y2)] \
                [list $cell($j,x1) $cell($j,y1) $cell($j,x2) $cell($j,y2)]]
        }
        if {$touch} {
            lappend found $cell($j,node)
        }
    }
    lsort -unique $found
}

# source and drain diffusion of a labelled node, of one type or both
proc retarget::node_diffusion {name type} {
    variable cell
    set found {}
    foreach i [tiles label] {
        if {$cell($i,name) eq $name} {
            lappend found {*}[label_nodes $i source]
        }
    }
    if {![llength $found]} {
        error "no label $name on li1 or met1 shapes"
    }
    set types [dict get {p {mvpdiff mvpdiffc} n {mvndiff mvndiffc} "" {mvpdiff mvpdiffc mvndiff mvndiffc}} $type]
    set diffusion {}
    foreach i [tiles shape contact] {
        if {$cell($i,type) in $types && $cell($i,node) in $found} {
            lappend diffusion $i
        }
    }
    if {![llength $diffusion]} {
        error "node $name has no [expr {$type eq "" ? "" : "$type "}]source or drain diffusion"
    }
    list [lsort -unique $found] $diffusion
}

# For each row of the table, the x arcs that keep every diffusion box of
# one node its separation from every box of the other, given the y already
# placed, as a dict from row number to arcs.
proc retarget::hardening_arcs {} {
    variable cell
    set cell(hardening_arcs) {}
    set cell(hardening_boxes) {}
    set number 0
    foreach row $cell(hardening) {
        dict with row {}
        incr number
        set place "hardening row $words (line $line)"
        if {[catch {
            lassign [node_diffusion $first [lindex $types 0]] first_nodes first_boxes
            lassign [node_diffusion $second [lindex $types 1]] second_nodes second_boxes
        } message]} {
            error "$place: $message"
        }
        foreach node $first_nodes {
            if {$node in $second_nodes} {
                error "$place: $first and $second are one node"
            }
        }
        set arcs {}
        foreach i $first_boxes {
            lassign $cell($i,box) ix1 iy1 ix2 iy2
            foreach j $second_boxes {
                lassign $cell($j,box) jx1 jy1 jx2 jy2
                set gap [expr {max($cell($i,y1), $cell($j,y1)) - min($cell($i,y2), $cell($j,y2))}]
                set distance [euclid $separation $gap]
                if {$distance == 0} continue
                if {$ix2 <= $jx1} {
                    lappend arcs [list $i.r $j.l $distance "($place)"]
                } elseif {$jx2 <= $ix1} {
                    lappend arcs [list $j.r $i.l $distance "($place)"]
                } else {
                    error "$place: [describe $i] and [describe $j] overlap in x and lie [um [expr {max($gap, 0)}]] um apart in y on the target row, so the row does not fit the row height"
                }
            }
        }
        dict set cell(hardening_arcs) $number $arcs
        dict set cell(hardening_boxes) $number [list $first_boxes $second_boxes]
    }
}

# Least distance between the two nodes of each row once placed, as a list
# of {distance slack} in um, where slack is the distance less the
# separation.
proc retarget::hardening_slack {} {
    variable cell
    set grid [expr {[target::to_nm [target::get grid]] / 1000.0}]
    set result {}
    foreach row $cell(hardening) boxes [dict values $cell(hardening_boxes)] {
        lassign $boxes first_boxes second_boxes
        set least ""
        foreach i $first_boxes {
            foreach j $second_boxes {
                set dx [expr {max(0, max($cell($i,x1), $cell($j,x1)) - min($cell($i,x2), $cell($j,x2)))}]
                set dy [expr {max(0, max($cell($i,y1), $cell($j,y1)) - min($cell($i,y2), $cell($j,y2)))}]
                set distance [expr {hypot($dx, $dy)}]
                if {$least eq "" || $distance < $least} {
                    set least $distance
                }
            }
        }
        lappend result [list [expr {$least * $grid}] [expr {($least - [dict get $row separation]) * $grid}]]
    }
    return $result
}

# checks after placement

# Every pair that a rule holds apart, measured again on the placed cell.
proc retarget::check_spacing {} {
    variable cell
    set problems {}
    set all [lmap i [tiles] {expr {$cell($i,kind) eq "label" ? [continue] : $i}}]
    foreach i $all {
        foreach j $all {
            if {$j <= $i || [touching $cell($i,box) $cell($j,box)]} continue
            set rule [spacing $i $j]
            if {$rule == 0} continue
            set dx [expr {max($cell($i,x1), $cell($j,x1)) - min($cell($i,x2), $cell($j,x2))}]
            set dy [expr {max($cell($i,y1), $cell($j,y1)) - min($cell($i,y2), $cell($j,y2))}]
            set dx [expr {max($dx, 0)}]
            set dy [expr {max($dy, 0)}]
            if {$dx * $dx + $dy * $dy < $rule * $rule} {
                lappend problems "[describe $i] and [describe $j] are closer than [um $rule] um"
            }
        }
    }
    return $problems
}

# Every label lies on shapes of the node that it lay on in the source, and
# of no other, so that a pin moved onto a track names the right net.
proc retarget::check_labels {} {
    variable cell
    set problems {}
    foreach i [tiles label] {
        set after [label_nodes $i placed]
        if {![llength $after]} {
            lappend problems "[describe $i] lies on no shape of its layer"
        } elseif {$after ne [label_nodes $i source]} {
            lappend problems "[describe $i] lies on shapes of another node than in the source"
        }
    }
    return $problems
}

# two boxes that share some area
proc retarget::overlapping {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}
}

# pin access

# The met1 pad that the router puts on an mcon at a crossing, in both turns.
proc retarget::landing_pads {x y} {
    set half [expr {[units [target::get mcon.size]] / 2}]
    set long [expr {$half + [units [target::get mcon.enclosure_one_axis]]}]
    set short [expr {$half + [units [target::get mcon.enclosure]]}]
    list [list [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]] \
        [list [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]]
}

# whether a placed box keeps the rule from every tile of the types that is
# not on the node, by Euclidean distance as check_spacing measures it
proc retarget::clear_of {box types node rule} {
    variable cell
    lassign $box x1 y1 x2 y2
    foreach j [tiles gate contact shape frame reach] {
        if {$cell($j,type) ni $types || $cell($j,node) eq $node} continue
        set dx [expr {max(0, max($x1, $cell($j,x1)) - min($x2, $cell($j,x2)))}]
        set dy [expr {max(0, max($y1, $cell($j,y1)) - min($y2, $cell($j,y2)))}]
        if {$dx * $dx + $dy * $dy < $rule * $rule} {
            return 0
        }
    }
    return 1
}

# whether the router can land an mcon at a crossing of the node
proc retarget::landing {x y node} {
    variable classes
    set half [expr {[units [target::get mcon.size]] / 2}]
    set cut [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    if {![clear_of $cut viali "" [units [target::pair_rule viali viali]]]} {
        return 0
    }
    foreach pad [landing_pads $x $y] {
        if {[clear_of $pad [dict get $classes met] $node [units [target::pair_rule metal1 metal1]]]} {
            return 1
        }
    }
    return 0
}

# length of a li1 column from low to high that the node's li1 leaves
# uncovered, the tiles taken together
proc retarget::uncovered {x1 x2 low high node} {
    variable cell
    variable classes
    set near {}
    set ys [list $low $high]
    foreach j [tiles gate contact shape frame reach] {
        if {$cell($j,node) ne $node || $cell($j,type) ni [dict get $classes li]} continue
        if {$cell($j,x2) <= $x1 || $cell($j,x1) >= $x2 || $cell($j,y2) <= $low || $cell($j,y1) >= $high} continue
        lappend near $j
        lappend ys [expr {max($low, $cell($j,y1))}] [expr {min($high, $cell($j,y2))}]
    }
    set ys [lsort -integer -unique $ys]
    set length 0
    foreach from [lrange $ys 0 end-1] to [lrange $ys 1 end] {
        set spans {}
        foreach j $near {
            if {$cell($j,y1) <= $from && $cell($j,y2) >= $to} {
                lappend spans [list $cell($j,x1) $cell($j,x2)]
            }
        }
        if {[covered_to $spans $x1] < $x2} {
            incr length [expr {$to - $from}]
        }
    }
    return $length
}

# A li1 pin whose crossings all lie under met1 of other nodes gets li1 added
# to reach the nearest crossing where an mcon and its pad fit: a strip that
# runs on from one of its shapes in y, and a pad over the crossing that
# takes a jog of up to one pitch in x. The added li1 is painted with the
# cell and so becomes part of the pin in the LEF.
proc retarget::reach {} {
    variable cell
    variable classes
    set problems {}
    set half [expr {[units [target::get mcon.size]] / 2}]
    set x_offset [units [target::get vertical.offset]]
    set x_pitch [units [target::get vertical.pitch]]
    set y_offset [units [target::get met1.offset]]
    set y_pitch [units [target::get met1.pitch]]
    set li_rule [units [target::pair_rule locali locali]]
    set cell(reaches) {}

    foreach i [tiles label] {
        if {![is_pin $i] || $cell($i,type) ne "locali"} continue
        set node [lindex [label_nodes $i placed] 0]
        set shapes {}
        set on_met1 0
        foreach j [tiles shape contact frame] {
            if {$cell($j,node) ne $node} continue
            if {$cell($j,type) in {metal1 viali}} {
                set on_met1 1
            }
            if {$cell($j,type) eq "locali"} {
                lappend shapes $j
            }
        }
        if {$on_met1} continue

        # crossings on the pin's own li1 cost nothing, others the li1 they add
        set best ""
        foreach j $shapes {
            if {$cell($j,x2) - $cell($j,x1) < 2 * $half} continue
            set first [expr {$x_offset + max(0, ($cell($j,x1) - $half - $x_offset - 1) / $x_pitch) * $x_pitch}]
            for {set x $first} {$x - $half < $cell($j,x2) + $x_pitch} {incr x $x_pitch} {
                set a [expr {min(max($x - $half, $cell($j,x1)), $cell($j,x2) - 2 * $half)}]
                set b [expr {$a + 2 * $half}]
                set jog [expr {abs($a - ($x - $half))}]
                if {$jog > $x_pitch} continue
                for {set y $y_offset} {$y < $cell(height)} {incr y $y_pitch} {
                    set low [expr {min($cell($j,y1), $y - $half)}]
                    set high [expr {max($cell($j,y2), $y + $half)}]
                    set strip [list $a $low $b $high]
                    set pad [list [expr {min($a, $x - $half)}] [expr {$y - $half}] [expr {max($b, $x + $half)}] [expr {$y + $half}]]
                    set cost [expr {[uncovered $a $b $low $high $node] + $jog}]
                    if {$best ne "" && $cost >= [lindex $best 0]} continue
                    if {![landing $x $y $node]} continue
                    if {$cost > 0 && !([clear_of $strip [dict get $classes li] $node $li_rule]
                            && [clear_of $pad [dict get $classes li] $node $li_rule])} continue
                    set best [list $cost $x $y [expr {$jog ? [list $strip $pad] : [list $strip]}]]
                }
            }
        }
        if {$best eq ""} {
            lappend problems "pin $cell($i,name) has no crossing that an mcon can reach past met1 of other nodes"
            continue
        }
        lassign $best cost x y boxes
        if {$cost == 0} continue
        foreach box $boxes {
            set k [add_tile locali reach {*}$box]
            lassign $box cell($k,x1) cell($k,y1) cell($k,x2) cell($k,y2)
            set cell($k,node) $node
        }
        lappend cell(reaches) [list $cell($i,name) $x $y $cost]
    }
    return $problems
}

# the whole retarget of one read layout, leaving the placed cell in the arrays
proc retarget::run {layout {table ""}} {
    variable cell
    model $layout
    set cell(hardening) [expr {$table eq "" ? {} : [read_hardening $table]}]
    rule_table
    components
    nodes
    necks
    if {[catch {
        place_y
        hardening_arcs
        place_x
    } message]} {
        error [explain $message]
    }
    set cell(problems) [concat [check_spacing] [check_labels]]
    lappend cell(problems) {*}[reach]
    set cell(slack) [hardening_slack]
    set cell(report) {}
    foreach row $cell(hardening) number [dict keys $cell(hardening_arcs)] slack $cell(slack) {
        lassign $slack least margin
        if {$margin < 0} {
            lappend cell(problems) "hardening row [dict get $row words] is [format %.3f $least] um apart"
        }
        set without [dict get $cell(sites_without) $number]
        set alone [dict get $cell(sites_alone) $number]
        # a row binds if the cell is narrower without it, or wider with it
        # alone than with no table
        set binds [expr {$without < $cell(sites) || $alone > $cell(sites_without_table)}]
        lappend cell(report) [dict create words [dict get $row words] least $least slack $margin \
            binds $binds without $without alone $alone]
    }
}

# edge names in a message, such as 16.t, spelt out as the source shape's side
proc retarget::explain {message} {
    set sides {l left r right b bottom t top}
    set result ""
    set start 0
    foreach {whole index side} [regexp -all -inline -indices {\m(\d+)\.([lrbt])\M} $message] {
        lassign $whole from to
        set number [string range $message {*}$index]
        append result [string range $message $start [expr {$from - 1}]]
        append result "the [dict get $sides [string range $message {*}$side]] of [describe $number]"
        set start [expr {$to + 1}]
    }
    append result [string range $message $start end]
}
