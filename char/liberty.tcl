# Liberty text: a cell group from one run's figures, the library header of
# a corner, and the merge of a corner's cells into one file.

namespace eval char {}

# width times the row height, from the cell's MACRO in a LEF
proc char::area {lef name height} {
    if {[catch {open $lef} handle]} {
        error "$lef: cannot read the LEF"
    }
    set text [read $handle]
    close $handle
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq [list MACRO $name]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            if {[llength $words] != 5 || [lindex $words 2] ne "BY" || ![number [lindex $words 1]]} {
                error "$lef: MACRO $name has a SIZE line that is not 'SIZE W BY H ;': $line"
            }
            return [format %.4f [expr {[lindex $words 1] * $height}]]
        } elseif {$inside && $words eq [list END $name]} {
            break
        }
    }
    error "$lef: no SIZE in MACRO $name"
}

# a finite number, to seven figures
proc char::figure {value} {
    if {[catch {format %.7g $value} text] || ![number $text]} {
        error "a figure of $value, which is no finite number"
    }
    return $text
}

proc char::quoted {values} {
    return "\"[join [lmap value $values {figure $value}] {, }]\""
}

proc char::table {indent kind template slews loads values} {
    set pad [string repeat " " $indent]
    set rows [lmap row [rows $values [llength $loads]] {quoted $row}]
    set lines [list "$pad$kind (\"$template\") \{" \
        "$pad    index_1([quoted $slews]);" \
        "$pad    index_2([quoted $loads]);" \
        "$pad    values([join $rows ", \\\n$pad           "]);" \
        "$pad\}"]
    return [join $lines \n]
}

# the middle point of a table
proc char::middle {values} {
    return [lindex $values [expr {[llength $values] / 2}]]
}

proc char::cell_group {cell run area} {
    set vdd [dict get $cell vdd]
    set slews [dict get $cell slews]
    set loads [dict get $cell loads]
    set name [dict get $cell name]

    set tables {}
    foreach arc [dict get $cell arcs] {
        dict set tables [dict get $arc pin] [dict get $arc output] [arc_tables $run $cell $arc]
    }

    set lines [list "    cell (\"$name\") \{" "        area : [figure $area];"]
    set powers {}
    foreach state [dict get $cell states] {
        set power [leakage_power $run $cell $state]
        lappend powers $power
        if {[dict get $cell inputs] ne ""} {
            lappend lines "        leakage_power () \{" \
                "            value : [figure $power];" \
                "            when : \"[when $state]\";" \
                "        \}"
        }
    }
    set total 0.0
    foreach power $powers {
        set total [expr {$total + $power}]
    }
    lappend lines "        cell_leakage_power : [figure [expr {$total / [llength $powers]}]];"
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend lines "        pg_pin (\"$pin\") \{" \
            "            pg_type : \"$type\";" \
            "            voltage_name : \"$pin\";" \
            "        \}"
    }

    # inputs, capacitance at the table's middle point, the larger over arcs
    foreach pin [dict get $cell inputs] {
        set rise {}
        set fall {}
        dict for {output figures} [dict get $tables $pin] {
            lappend rise [middle [dict get $figures rise_capacitance]]
            lappend fall [middle [dict get $figures fall_capacitance]]
        }
        lappend lines {*}[input_pin $pin [tcl::mathfunc::max {*}$rise] [tcl::mathfunc::max {*}$fall] [lindex $slews end]] \
            "        \}"
    }

    foreach output [dict get $cell outputs] {
        lappend lines "        pin (\"$output\") \{" \
            "            direction : \"output\";" \
            "            function : \"[dict get $cell functions $output]\";"
        if {$loads ne ""} {
            lappend lines "            max_capacitance : [figure [lindex $loads end]];"
        }
        lappend lines "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc output] ne $output} {
                continue
            }
            lappend lines {*}[arc_groups [dict get $arc pin] [dict get $arc sense] combinational \
                $slews $loads [dict get $tables [dict get $arc pin] $output]]
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]\n
}

# the opening lines of an input pin's group, capacitances in pF
proc char::input_pin {pin rise fall greatest_slew {clock 0}} {
    set lines [list "        pin (\"$pin\") \{" "            direction : \"input\";"]
    if {$clock} {
        lappend lines "            clock : \"true\";"
    }
    return [concat $lines [list \
        "            capacitance : [figure [expr {($rise + $fall) / 2}]];" \
        "            rise_capacitance : [figure $rise];" \
        "            fall_capacitance : [figure $fall];" \
        "            max_transition : [figure $greatest_slew];" \
        "            related_power_pin : \"VPWR\";" \
        "            related_ground_pin : \"VGND\";"]]
}

# the internal_power and timing groups of one arc of an output pin
proc char::arc_groups {pin sense type slews loads figures} {
    set lines [list "            internal_power () \{" "                related_pin : \"$pin\";"]
    foreach kind {rise_power fall_power} {
        lappend lines [table 16 $kind energy_template $slews $loads [dict get $figures $kind]]
    }
    lappend lines "            \}" \
        "            timing () \{" \
        "                related_pin : \"$pin\";" \
        "                timing_sense : \"$sense\";" \
        "                timing_type : \"$type\";"
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines [table 16 $kind delay_template $slews $loads [dict get $figures $kind]]
    }
    lappend lines "            \}"
    return $lines
}

proc char::header {library corner command} {
    variable thresholds
    variable greatest_slew
    set conditions [corner $corner]
    set vdd [dict get $conditions vdd]
    set name ${library}__$corner
    set lines [list \
        "/* Generated by $command with the characteriser in char/," \
        "   from ngspice runs on the netlists that signoff extract writes. */" \
        "library (\"$name\") \{" \
        "    technology (cmos);" \
        "    delay_model : table_lookup;" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1, pf);" \
        "    default_cell_leakage_power : 0;" \
        "    default_fanout_load : 1;" \
        "    default_inout_pin_cap : 0;" \
        "    default_input_pin_cap : 0;" \
        "    default_output_pin_cap : 0;" \
        "    default_max_transition : [figure [dict get $greatest_slew [grid $corner]]];" \
        "    nom_process : 1;" \
        "    nom_temperature : [figure [dict get $conditions temp]];" \
        "    nom_voltage : [figure $vdd];" \
        "    operating_conditions (\"$corner\") \{" \
        "        process : 1;" \
        "        temperature : [figure [dict get $conditions temp]];" \
        "        voltage : [figure $vdd];" \
        "    \}" \
        "    default_operating_conditions : \"$corner\";" \
        "    voltage_map (VPWR, [figure $vdd]);" \
        "    voltage_map (VPB, [figure $vdd]);" \
        "    voltage_map (VGND, 0);" \
        "    voltage_map (VNB, 0);" \
        "    input_threshold_pct_rise : [dict get $thresholds delay];" \
        "    input_threshold_pct_fall : [dict get $thresholds delay];" \
        "    output_threshold_pct_rise : [dict get $thresholds delay];" \
        "    output_threshold_pct_fall : [dict get $thresholds delay];" \
        "    slew_lower_threshold_pct_rise : [dict get $thresholds slew_lower];" \
        "    slew_lower_threshold_pct_fall : [dict get $thresholds slew_lower];" \
        "    slew_upper_threshold_pct_rise : [dict get $thresholds slew_upper];" \
        "    slew_upper_threshold_pct_fall : [dict get $thresholds slew_upper];" \
        "    slew_derate_from_library : 1;" \
        "    /* the input driver is a straight ramp between the rails */" \
        "    lu_table_template (\"delay_template\") \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "    \}" \
        "    power_lut_template (\"energy_template\") \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "    \}"]

    # latch constraints, indexed by the load of their output as well
    set latches 0
    foreach {base setting} [dict get [library $library] cells] {
        incr latches [dict exists $setting latch]
    }
    if {$latches} {
        lappend lines \
            "    lu_table_template (\"constraint_template\") \{" \
            "        variable_1 : related_pin_transition;" \
            "        variable_2 : constrained_pin_transition;" \
            "        variable_3 : related_out_total_output_net_capacitance;" \
            "    \}" \
            "    lu_table_template (\"pulse_template\") \{" \
            "        variable_1 : related_pin_transition;" \
            "        variable_2 : related_out_total_output_net_capacitance;" \
            "    \}"
    }
    return [join $lines \n]\n
}

# A Liberty text as a tree of groups, each {type arguments body}, where the
# body holds groups and attributes {name value}. Comments are dropped.
proc char::parse_liberty {text source} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    set position 0
    set body [parse_body $tokens position $source 0]
    if {$position < [llength $tokens]} {
        error "$source: a brace closes what was never opened"
    }
    return $body
}

proc char::parse_body {tokens positionName source depth} {
    upvar 1 $positionName position
    set body {}
    while {$position < [llength $tokens]} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            if {$depth == 0} {
                return $body
            }
            incr position
            return $body
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value [lindex $tokens [expr {$position + 2}]]
            if {[lindex $tokens [expr {$position + 3}]] ne ";"} {
                error "$source: attribute $name has no ; after its value"
            }
            lappend body [list attribute $name [string trim $value \"]]
            incr position 4
        } elseif {$next eq "("} {
            set arguments {}
            set position [expr {$position + 2}]
            while {[lindex $tokens $position] ne ")"} {
                if {$position >= [llength $tokens]} {
                    error "$source: $name ( is not closed"
                }
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend arguments [string trim $token \"]
                }
                incr position
            }
            incr position
            set after [lindex $tokens $position]
            if {$after eq "\{"} {
                incr position
                set inner [parse_body $tokens position $source [expr {$depth + 1}]]
                if {[lindex $tokens [expr {$position - 1}]] ne "\}"} {
                    error "$source: the group $name ($arguments) is not closed, so the text is cut off"
                }
                lappend body [list group $name $arguments $inner]
            } elseif {$after eq ";"} {
                incr position
                lappend body [list complex $name $arguments]
            } else {
                error "$source: $name ($arguments) is followed by $after"
            }
        } else {
            error "$source: unexpected $name"
        }
    }
    if {$depth > 0} {
        error "$source: a group is not closed, so the text is cut off"
    }
    return $body
}

# the groups of a body of one type, optionally of one first argument
proc char::groups {body type {argument *}} {
    set found {}
    foreach item $body {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type && [string match $argument [lindex $item 2 0]]} {
            lappend found $item
        }
    }
    return $found
}

proc char::attribute {body name} {
    foreach item $body {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "no attribute $name"
}

proc char::complex {body name} {
    foreach item $body {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "no $name"
}

# index_1, index_2 and the rows of a table group, as numbers
proc char::table_values {group} {
    set body [lindex $group 3]
    set slews [split [lindex [complex $body index_1] 0] ,]
    set loads [split [lindex [complex $body index_2] 0] ,]
    set rows [lmap row [complex $body values] {split $row ,}]
    set slews [lmap value $slews {string trim $value}]
    set loads [lmap value $loads {string trim $value}]
    set rows [lmap row $rows {lmap value $row {string trim $value}}]
    if {[llength $rows] != [llength $slews]} {
        error "a [lindex $group 1] table has [llength $rows] rows for [llength $slews] input slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "a [lindex $group 1] table has a row of [llength $row] values for [llength $loads] loads"
        }
        foreach value $row {
            if {![number $value]} {
                error "a [lindex $group 1] table holds $value"
            }
        }
    }
    return [list $slews $loads $rows]
}

# a table's value at one input slew and load, linear between its points
proc char::interpolate {table slew load} {
    lassign $table slews loads rows
    lassign [bracket $slews $slew] i fi
    lassign [bracket $loads $load] j fj
    set a [lindex $rows $i $j]
    set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]
    set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $fi) * ((1 - $fj) * $a + $fj * $b) + $fi * ((1 - $fj) * $c + $fj * $d)}]
}

# the point below x in an increasing index and the fraction of the way on
proc char::bracket {points x} {
    set last [expr {[llength $points] - 2}]
    if {$x < [lindex $points 0] || $x > [lindex $points end]} {
        error "$x lies outside the table's index [lindex $points 0] to [lindex $points end]"
    }
    for {set i 0} {$i < $last} {incr i} {
        if {$x <= [lindex $points [expr {$i + 1}]]} {
            break
        }
    }
    set low [lindex $points $i]
    set high [lindex $points [expr {$i + 1}]]
    return [list $i [expr {($x - $low) / double($high - $low)}]]
}

# A table of any number of axes at one point, linear between its index
# points along each axis. The point gives one value for each index.
proc char::table_point {group point} {
    set body [lindex $group 3]
    set indexes {}
    for {set axis 1} {$axis <= [llength $point]} {incr axis} {
        if {[catch {complex $body index_$axis} found]} {
            error "a [lindex $group 1] table has no index_$axis"
        }
        lappend indexes [lmap value [split [lindex $found 0] ,] {string trim $value}]
    }
    if {![catch {complex $body index_[expr {[llength $point] + 1}]}]} {
        error "a [lindex $group 1] table has more than [llength $point] indexes"
    }
    set values {}
    foreach row [complex $body values] {
        lappend values {*}[lmap value [split $row ,] {string trim $value}]
    }
    set size 1
    foreach index $indexes {
        set size [expr {$size * [llength $index]}]
    }
    if {[llength $values] != $size} {
        error "a [lindex $group 1] table holds [llength $values] values for $size points"
    }
    foreach value [concat {*}$indexes $values] {
        if {![number $value]} {
            error "a [lindex $group 1] table holds $value"
        }
    }

    # each corner of the cell around the point, weighted
    set brackets [lmap index $indexes x $point {bracket $index $x}]
    set total 0.0
    for {set corner 0} {$corner < (1 << [llength $point])} {incr corner} {
        set weight 1.0
        set offset 0
        foreach index $indexes place $brackets axis [lsort -integer -decreasing [range [llength $point]]] {
            lassign $place at fraction
            set up [expr {($corner >> $axis) & 1}]
            set weight [expr {$weight * ($up ? $fraction : 1 - $fraction)}]
            set offset [expr {$offset * [llength $index] + $at + $up}]
        }
        if {$weight != 0} {
            set total [expr {$total + $weight * [lindex $values $offset]}]
        }
    }
    return $total
}

proc char::range {count} {
    set numbers {}
    for {set i 0} {$i < $count} {incr i} {
        lappend numbers $i
    }
    return $numbers
}
