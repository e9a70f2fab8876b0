# Reads the measures of one ngspice run back, and turns them into the
# figures that the Liberty holds.

namespace eval char {
    variable arc_fields {delay1 delay2 slew1 slew2 supply1 supply2 input1 input2 level1 level2 end1 end2}
}

proc char::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# The measures of a run's output, as leakage and arc dicts. Anything that
# is not a clean, finished run of this cell's deck is an error naming it.
proc char::read_run {text cell} {
    variable arc_fields
    set leakage {}
    set points {}
    set searches {}
    set values {}
    set done 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(Error|ERROR)\M} $line] || [regexp {\mfailed!} $line]} {
            error "ngspice line $number: [string trim $line]"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "uxret"} {
            continue
        }
        switch -- [lindex $words 1] {
            leakage {
                if {[llength $words] != 4 || ![number [lindex $words 3]]} {
                    error "ngspice line $number: a leakage line that is not 'uxret leakage STATE CURRENT': $line"
                }
                dict set leakage [lindex $words 2] [lindex $words 3]
            }
            arc {
                set measured [lrange $words 7 end]
                if {[llength $measured] != [llength $arc_fields]} {
                    error "ngspice line $number: a measure did not trigger, so the arc line holds [llength $measured] of [llength $arc_fields] values: $line"
                }
                foreach field $arc_fields value $measured {
                    if {![number $value]} {
                        error "ngspice line $number: $field is $value, not a number: $line"
                    }
                }
                dict set points [lrange $words 2 6] [lrange $words 7 end]
            }
            search {
                if {[llength $words] != 4} {
                    error "ngspice line $number: a search line that is not 'uxret search NAME VALUE': $line"
                }
                if {[lindex $words 3] eq "limit"} {
                    error "ngspice line $number: the search [lindex $words 2] reached its step limit before its bracket closed"
                }
                if {[lindex $words 3] eq "bracket"} {
                    error "ngspice line $number: the search [lindex $words 2] fails at the top of its bracket or holds at the bottom, so it has no answer inside it"
                }
                if {![number [lindex $words 3]]} {
                    error "ngspice line $number: the search [lindex $words 2] gave [lindex $words 3], not a number"
                }
                dict set searches [lindex $words 2] [lindex $words 3]
            }
            value {
                if {[llength $words] < 4} {
                    error "ngspice line $number: a value line that is not 'uxret value NAME NUMBER ...': $line"
                }
                foreach value [lrange $words 3 end] {
                    if {![number $value]} {
                        error "ngspice line $number: the value [lindex $words 2] holds $value, not a number"
                    }
                }
                dict set values [lindex $words 2] [lrange $words 3 end]
            }
            unsettled {
                error "ngspice line $number: [lrange $words 2 3] in side state [lindex $words 4] at slew [lindex $words 5] ns and load [lindex $words 6] pF has not settled after $char::holds holds"
            }
            done {
                set done 1
            }
            default {
                error "ngspice line $number: unknown measure line: $line"
            }
        }
    }
    if {!$done} {
        error "the ngspice output ends before 'uxret done', so the run was cut short"
    }

    foreach state [dict get $cell states] {
        if {![dict exists $leakage [state_key $state]]} {
            error "no leakage for the input state [when $state]"
        }
    }
    foreach arc [dict get $cell arcs] {
        set index 0
        foreach side [dict get $arc states] {
            foreach slew [dict get $cell slews] {
                foreach load [dict get $cell loads] {
                    set key [list [dict get $arc pin] [dict get $arc output] $index $slew $load]
                    if {![dict exists $points $key]} {
                        error "no measures for $key"
                    }
                }
            }
            incr index
        }
    }
    if {[dict exists $cell searches]} {
        foreach name [dict get $cell searches] {
            if {![dict exists $searches $name]} {
                error "no result of the search $name"
            }
        }
    }
    if {[dict exists $cell values]} {
        foreach name [dict get $cell values] {
            if {![dict exists $values $name]} {
                error "no value $name"
            }
        }
    }
    return [dict create leakage $leakage points $points searches $searches values $values]
}

# a side state with the switching pin at a level, in the cell's input order
proc char::input_state {cell side pin value} {
    set state {}
    foreach input [dict get $cell inputs] {
        dict set state $input [expr {$input eq $pin ? $value : [dict get $side $input]}]
    }
    return $state
}

# leakage in nW of one input state
proc char::leakage_power {run cell state} {
    return [expr {-[dict get $run leakage [state_key $state]] * [dict get $cell vdd] * 1e9}]
}

# The tables of one arc, each point taken from the side state with the
# slowest delay of that edge: delay and slew in ns, energy in pJ.
proc char::arc_tables {run cell arc} {
    variable arc_fields
    variable start
    set vdd [dict get $cell vdd]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set positive [expr {[dict get $arc sense] eq "positive_unate"}]

    set tables {}
    foreach slew [dict get $cell slews] {
        foreach load [dict get $cell loads] {
            set candidates {rise {} fall {}}
            set index 0
            foreach side [dict get $arc states] {
                set measures [dict get $run points [list $pin $output $index $slew $load]]
                foreach field $arc_fields value $measures {
                    set $field $value
                }
                set high [leakage_power $run $cell [input_state $cell $side $pin 1]]
                set low [leakage_power $run $cell [input_state $cell $side $pin 0]]
                set energy1 [expr {-$supply1 * $vdd - $high * 1e-9 * ($end1 - $start * 1e-9)}]
                set energy2 [expr {-$supply2 * $vdd - $low * 1e-9 * ($end2 - $end1)}]

                # the supply's energy into the load on a rising output, by
                # the level reached, so that the last of the settling cancels
                set load_farads [expr {$load * 1e-12}]
                if {$positive} {
                    set rise [list $delay1 $slew1 [expr {$energy1 - $load_farads * $vdd * $level1}] $level1 1]
                    set fall [list $delay2 $slew2 $energy2 $level2 0]
                } else {
                    set rise [list $delay2 $slew2 [expr {$energy2 - $load_farads * $vdd * $level2}] $level2 1]
                    set fall [list $delay1 $slew1 $energy1 $level1 0]
                }
                foreach edge {rise fall} {
                    lassign [set $edge] delay transition energy level value
                    if {abs($level - [level $value $vdd]) >= $char::settled / 100.0 * $vdd} {
                        error "$pin to $output at slew $slew ns and load $load pF: the output stands at $level V at the end of its window, not settled"
                    }
                    dict lappend candidates $edge [list $delay $transition $energy $side]
                }
                dict lappend candidates input_rise [expr {-$input1 / $vdd}]
                dict lappend candidates input_fall [expr {$input2 / $vdd}]
                incr index
            }
            foreach edge {rise fall} {
                lassign [slowest [dict get $candidates $edge]] delay transition energy
                dict lappend tables cell_$edge [expr {$delay * 1e9}]
                dict lappend tables ${edge}_transition [expr {$transition * 1e9}]
                dict lappend tables ${edge}_power [expr {$energy * 1e12}]
            }
            dict lappend tables rise_capacitance [expr {[tcl::mathfunc::max {*}[dict get $candidates input_rise]] * 1e12}]
            dict lappend tables fall_capacitance [expr {[tcl::mathfunc::max {*}[dict get $candidates input_fall]] * 1e12}]
        }
    }
    return $tables
}

# the candidate with the greatest delay, the first of equals
proc char::slowest {candidates} {
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[lindex $candidate 0] > [lindex $best 0]} {
            set best $candidate
        }
    }
    return $best
}

# a table's rows as lists, input slew by load
proc char::rows {values width} {
    set rows {}
    for {set i 0} {$i < [llength $values]} {incr i $width} {
        lappend rows [lrange $values $i [expr {$i + $width - 1}]]
    }
    return $rows
}
