# run as: tclsh checks/pins.tcl LEF [TABLE]
# Every signal pin must cover a crossing of a vertical track and a met1
# track with a contact-sized square centred on it, where the router can
# drop an mcon and its met1 pad clear of the met1 of other nets. signoff's
# lef check compares LEF with layout, not with the tracks, so this check is
# the project's.

namespace eval pins {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

if {[info commands ::target::load] eq ""} {
    source [file join $pins::root rules load.tcl]
}

# LEF reading

# macros as {name {origin {x y} pins {name {use USE direction DIRECTION layers {layer rects}}}}},
# in nm, with DIRECTION in lower case and empty where the LEF gives none
proc pins::read_lef {path} {
    if {[catch {open $path} handle]} {
        error "$path: cannot read it"
    }
    set lines [split [read $handle] \n]
    close $handle

    set macros {}
    set macro ""
    set pin ""
    set layer ""
    set ended 0
    set obstructing 0
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {[^\s;]+} [regsub {#.*} $line ""]]
        if {$words eq ""} {
            continue
        }
        set where "$path:$number"
        switch -- [lindex $words 0] {
            MACRO {
                if {$macro ne ""} { error "$where: MACRO [lindex $words 1] inside MACRO $macro" }
                set macro [lindex $words 1]
                set obstructing 0
                dict set macros $macro [dict create origin {0 0} pins {} obstructions {}]
            }
            ORIGIN {
                if {$macro eq ""} { error "$where: ORIGIN outside a MACRO" }
                dict set macros $macro origin [lmap value [lrange $words 1 2] {nm $value $where}]
            }
            PIN {
                if {$macro eq ""} { error "$where: PIN outside a MACRO" }
                set obstructing 0
                set pin [lindex $words 1]
                dict set macros $macro pins $pin [dict create use SIGNAL direction {} layers {}]
            }
            USE {
                if {$pin ne ""} { dict set macros $macro pins $pin use [lindex $words 1] }
            }
            DIRECTION {
                if {$pin eq "" || [lindex $words 1] ni {INPUT OUTPUT INOUT FEEDTHRU}} {
                    error "$where: not a DIRECTION of a PIN: [string trim $line]"
                }
                dict set macros $macro pins $pin direction [string tolower [lindex $words 1]]
            }
            OBS {
                set pin ""
                set obstructing 1
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$pin eq "" && !($macro ne "" && $obstructing)} {
                    continue
                }
                if {[llength $words] != 5} { error "$where: garbled RECT: [string trim $line]" }
                set rect [lmap value [lrange $words 1 4] {nm $value $where}]
                if {$pin eq ""} {
                    set layers [dict get $macros $macro obstructions]
                    dict lappend layers $layer $rect
                    dict set macros $macro obstructions $layers
                    continue
                }
                set layers [dict get $macros $macro pins $pin layers]
                dict lappend layers $layer $rect
                dict set macros $macro pins $pin layers $layers
            }
            END {
                set name [lindex $words 1]
                if {$name eq "LIBRARY"} {
                    if {$macro ne ""} { error "$where: END LIBRARY inside MACRO $macro" }
                    set ended 1
                } elseif {$name eq $pin} {
                    set pin ""
                } elseif {$name eq $macro} {
                    set macro ""
                    set pin ""
                    set obstructing 0
                }
            }
        }
    }
    if {$macro ne ""} {
        error "$path: MACRO $macro has no END"
    }
    if {!$ended} {
        error "$path: no END LIBRARY, so the file is cut off"
    }
    if {![dict size $macros]} {
        error "$path: no MACRO"
    }
    return $macros
}

proc pins::nm {value where} {
    if {[catch {target::to_nm $value} nm]} {
        error "$where: $value is not a length"
    }
    return $nm
}

# geometry

# area of the part of a square that a set of rectangles covers
proc pins::covered_area {square rects} {
    lassign $square left bottom right top
    set clipped {}
    set xs [list $left $right]
    set ys [list $bottom $top]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $left)}]
        set y1 [expr {max($y1, $bottom)}]
        set x2 [expr {min($x2, $right)}]
        set y2 [expr {min($y2, $top)}]
        if {$x1 < $x2 && $y1 < $y2} {
            lappend clipped [list $x1 $y1 $x2 $y2]
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set area 0
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            foreach rect $clipped {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $xa && $xb <= $x2 && $y1 <= $ya && $yb <= $y2} {
                    incr area [expr {($xb - $xa) * ($yb - $ya)}]
                    break
                }
            }
        }
    }
    return $area
}

# track positions from offset by pitch that lie between low and high
proc pins::tracks {offset pitch low high} {
    set first [expr {$offset + max(0, ($low - $offset + $pitch - 1) / $pitch) * $pitch}]
    set positions {}
    for {set position $first} {$position <= $high} {incr position $pitch} {
        lappend positions $position
    }
    return $positions
}

# crossings that one pin covers on any of the layers, as {x y layer} in nm
proc pins::crossings {origin layers} {
    set half [expr {[target::to_nm [target::get mcon.size]] / 2}]
    set x_offset [target::to_nm [target::get vertical.offset]]
    set x_pitch [target::to_nm [target::get vertical.pitch]]
    set y_offset [target::to_nm [target::get met1.offset]]
    set y_pitch [target::to_nm [target::get met1.pitch]]
    lassign $origin dx dy

    set found {}
    foreach layer [list [target::get pin.layer] met1] {
        if {![dict exists $layers $layer]} {
            continue
        }
        set rects [lmap rect [dict get $layers $layer] {
            lassign $rect x1 y1 x2 y2
            list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }]
        set xs {}
        set ys {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend xs {*}[tracks $x_offset $x_pitch [expr {$x1 + $half}] [expr {$x2 - $half}]]
            lappend ys {*}[tracks $y_offset $y_pitch [expr {$y1 - $half}] [expr {$y2 + $half}]]
        }
        foreach x [lsort -integer -unique $xs] {
            foreach y [lsort -integer -unique $ys] {
                set square [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
                if {[covered_area $square $rects] == 4 * $half * $half} {
                    lappend found [list $x $y $layer]
                }
            }
        }
    }
    return $found
}

# The met1 of a macro that is not on the named pin: other pins of any use
# and the obstructions, moved by the origin, in nm.
proc pins::foreign_met1 {body name} {
    lassign [dict get $body origin] dx dy
    set rects {}
    dict for {pin fields} [dict get $body pins] {
        if {$pin ne $name && [dict exists $fields layers met1]} {
            lappend rects {*}[dict get $fields layers met1]
        }
    }
    if {[dict exists $body obstructions met1]} {
        lappend rects {*}[dict get $body obstructions met1]
    }
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
}

# Whether the met1 pad of a router's contact centred at x y, in either
# turn, keeps met1.2 from every foreign rectangle, by Euclidean distance.
# The contact is mcon from li1 or via from met2.
proc pins::landing {x y foreign contact} {
    set half [expr {[target::to_nm [target::get $contact.size]] / 2}]
    set long [expr {$half + [target::to_nm [target::get $contact.enclosure_one_axis]]}]
    set short [expr {$half + [target::to_nm [target::get $contact.enclosure]]}]
    set rule [target::to_nm [target::pair_rule metal1 metal1]]
    foreach {across up} [list $long $short $short $long] {
        set clear 1
        foreach rect $foreign {
            lassign $rect x1 y1 x2 y2
            set dx [expr {max(0, max($x1 - $x - $across, $x - $across - $x2))}]
            set dy [expr {max(0, max($y1 - $y - $up, $y - $up - $y2))}]
            if {$dx * $dx + $dy * $dy < $rule * $rule} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return 1
        }
    }
    return 0
}

# The vertical tracks where a via from met2 lands on one of the pin's met1
# rectangles, at its middle, with its pad clear of foreign met1.
proc pins::via_columns {origin layers foreign} {
    if {![dict exists $layers met1]} {
        return {}
    }
    set half [expr {[target::to_nm [target::get via.size]] / 2}]
    set x_offset [target::to_nm [target::get vertical.offset]]
    set x_pitch [target::to_nm [target::get vertical.pitch]]
    set grid [target::to_nm [target::get grid]]
    lassign $origin dx dy
    set columns {}
    foreach rect [dict get $layers met1] {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {$x1 + $dx}]
        set x2 [expr {$x2 + $dx}]
        set y1 [expr {$y1 + $dy}]
        set y2 [expr {$y2 + $dy}]
        if {$y2 - $y1 < 2 * $half} continue
        set y [expr {($y1 + $y2) / 2 / $grid * $grid}]
        foreach x [tracks $x_offset $x_pitch [expr {$x1 + $half}] [expr {$x2 - $half}]] {
            if {[landing $x $y $foreign via]} {
                lappend columns $x
            }
        }
    }
    lsort -integer -unique $columns
}

# Lines of the report and the names of the pins that fail, as {lines failed}.
proc pins::check {path} {
    set least [target::get pin.crossings]
    set lines {}
    set failed {}
    dict for {macro body} [read_lef $path] {
        set signals 0
        dict for {pin fields} [dict get $body pins] {
            if {[dict get $fields use] ne "SIGNAL"} {
                continue
            }
            incr signals
            if {![dict size [dict get $fields layers]]} {
                lappend lines "$macro $pin: no geometry"
                lappend failed "$macro $pin"
                continue
            }
            set found [crossings [dict get $body origin] [dict get $fields layers]]
            set foreign [foreign_met1 $body $pin]
            set reached {}
            set places [lmap crossing $found {
                lassign $crossing x y layer
                set place [format "(%.3f %.3f %s)" [expr {$x / 1000.0}] [expr {$y / 1000.0}] $layer]
                if {$layer eq "met1" || [landing $x $y $foreign mcon]} {
                    lappend reached [list $x $y]
                } else {
                    append place " under met1"
                }
                set place
            }]
            set count [llength [lsort -unique [lmap crossing $found {lrange $crossing 0 1}]]]
            set usable [llength [lsort -unique $reached]]
            set columns [llength [via_columns [dict get $body origin] [dict get $fields layers] $foreign]]
            set line "$macro $pin: $count [expr {$count == 1 ? "crossing" : "crossings"}], $usable clear"
            if {$columns} {
                append line ", $columns met1 [expr {$columns == 1 ? "column" : "columns"}] for a via from met2"
            }
            lappend lines [string trimright "$line [join $places { }]"]
            if {$usable + $columns < $least} {
                lappend failed "$macro $pin"
            }
        }
        if {$signals == 0} {
            lappend lines "$macro: no signal pin"
        }
    }
    list $lines $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$::argc < 1 || $::argc > 2} {
        puts stderr "usage: tclsh checks/pins.tcl LEF \[TABLE\]"
        exit 2
    }
    lassign $::argv lef table
    if {$table eq ""} {
        set table [file join $pins::root rules target.tcl]
    }
    if {[catch {
        target::load $table
        pins::check $lef
    } result]} {
        puts stderr "checks/pins.tcl: $result"
        exit 1
    }
    lassign $result lines failed
    puts [join $lines \n]
    if {$failed ne ""} {
        puts stderr "checks/pins.tcl: [llength $failed] signal pins cover no track crossing clear of other met1: [join $failed {, }]"
        exit 1
    }
    puts "checks/pins.tcl: every signal pin covers at least [target::get pin.crossings] track crossing clear of other met1"
}
