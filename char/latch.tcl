namespace eval char {
    # Before each GATE arc the enable falls early ns after the window opens,
    # the data moves early ns after that, and the enable rises quiet ns
    # later. The data's move couples into the storage nodes through the
    # access devices, and a node that has not recovered by the rise gives
    # a short delay.
    variable latch_early 0.1
    variable latch_quiet 1.0
}

# the time from the end of the enable's fall to its rise, in seconds
proc char::enable_wait {} {
    variable latch_early
    variable latch_quiet
    variable least_slew
    return [expr {2 * $latch_early * 1e-9 + $least_slew * 1e-9 / [span] + $latch_quiet * 1e-9}]
}

proc char::constraint_slews {library base corner} {
    variable least_slew
    variable greatest_slew
    variable constraint
    set process [grid $corner]
    return [geometric $least_slew [dict get $greatest_slew $process] [dict get $constraint points]]
}

proc char::constraint_loads {library base corner} {
    variable least_load
    variable constraint
    set process [grid $corner]
    return [geometric $least_load [dict get [cell $library $base] loads $process] [dict get $constraint points]]
}

proc char::latch_describe {library base corner netlist} {
    variable supplies
    set setting [library $library]
    set conditions [corner $corner]
    set cell [cell $library $base]
    set name [dict get $setting prefix]$base
    set latch [dict get $cell latch]
    set enable [dict get $latch enable]
    set data [dict get $latch data]
    set data_n [dict get $latch data_n]

    set ports [subckt_ports $netlist $name]
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            continue
        } elseif {$port in [list $data $data_n $enable]} {
            lappend inputs $port
        } elseif {$port in {Q Q_N}} {
            lappend outputs $port
        } else {
            error "$netlist: port $port of $name is no supply and no pin of a latch"
        }
    }
    foreach port [list $data $data_n $enable Q Q_N] {
        if {$port ni $inputs && $port ni $outputs} {
            error "$netlist: $name has no port $port"
        }
    }

    # leakage states: the stored value follows the data while enabled
    set states {}
    foreach gate {1 0} {
        foreach value {1 0} {
            foreach stored [expr {$gate ? $value : {1 0}}] {
                lappend states [dict create $data $value $data_n [expr {!$value}] $enable $gate Q $stored]
            }
        }
    }

    set arcs [list \
        [dict create pin $data output Q sense positive_unate type combinational states {{}}] \
        [dict create pin $data_n output Q_N sense positive_unate type combinational states {{}}] \
        [dict create pin $enable output Q sense non_unate type rising_edge states {{}}] \
        [dict create pin $enable output Q_N sense non_unate type rising_edge states {{}}]]

    set cell [dict create \
        library $library base $base name $name corner $corner kind latch \
        process [dict get $conditions process] grid [grid $corner] \
        vdd [dict get $conditions vdd] temp [dict get $conditions temp] \
        netlist $netlist ports $ports inputs $inputs outputs $outputs \
        enable $enable data $data data_n $data_n functions {Q IQ Q_N IQ_N} \
        arcs $arcs states $states \
        slews [slews $library $base $corner] loads [loads $library $base $corner] \
        constraint_slews [constraint_slews $library $base $corner] \
        constraint_loads [constraint_loads $library $base $corner]]
    dict set cell searches [latch_searches $cell]
    dict set cell values [list capacitance:$data capacitance:$data_n]
    return $cell
}

# the name of each bisection, by value written and index of each axis
proc char::latch_searches {cell} {
    set count [llength [dict get $cell constraint_slews]]
    set loads [llength [dict get $cell constraint_loads]]
    set names {}
    foreach value {1 0} {
        for {set k 0} {$k < $loads} {incr k} {
            for {set j 0} {$j < $count} {incr j} {
                for {set i 0} {$i < $count} {incr i} {
                    lappend names setup:$value:$i:$j:$k hold:$value:$i:$j:$k
                }
            }
            for {set i 0} {$i < $count} {incr i} {
                lappend names pulse:$value:$i:$k
            }
        }
    }
    return $names
}

# a pwl alter, each time a number or a .control vector
proc char::pwl {source points} {
    set words {}
    foreach {time level} $points {
        lappend words [expr {[string is double -strict $time] ? $time : "\$&$time"}] $level
    }
    return "alter @$source\[pwl\] = \[ [join $words] \]"
}

# Q and Q_N past the delay threshold at their deadlines, crossed and crossed_n, and
# within 10 % of the supply of the written value's rails at the end
proc char::written {value vdd} {
    variable thresholds
    set middle [expr {$vdd * [dict get $thresholds delay] / 100.0}]
    set near [expr {$vdd * 0.1}]
    set far [expr {$vdd - $near}]
    if {$value} {
        return "crossed > $middle & crossed_n < $middle & final > $far & final_n < $near"
    }
    return "crossed < $middle & crossed_n > $middle & final < $near & final_n > $far"
}

proc char::latch_deck {cell} {
    variable thresholds
    variable constraint
    variable least_slew
    variable latch_early
    set vdd [dict get $cell vdd]
    set data [dict get $cell data]
    set data_n [dict get $cell data_n]
    set enable [dict get $cell enable]
    set middle [expr {$vdd * [dict get $thresholds delay] / 100.0}]
    set span [span]
    set least_load [lindex [dict get $cell loads] 0]
    set greatest_load [lindex [dict get $cell loads] end]
    set fast [expr {$least_slew * 1e-9 / $span}]
    set early [expr {$latch_early * 1e-9}]
    set pushout [expr {1 + [dict get $constraint pushout] / 100.0}]
    set glitch [expr {$vdd * [dict get $constraint glitch] / 100.0}]
    set near [expr {$vdd * 0.1}]

    set lines [deck_head $cell "pwl(0 0 1 0)" $least_load]

    # Leakage of each state, at the end of a long run that writes it: the
    # power that every source gives, as a current of the supply, because
    # the data pins carry current while the latch is enabled.
    foreach state [dict get $cell states] {
        set stored [dict get $state Q]
        set value [dict get $state $data]
        set level [level [dict get $state $enable] $vdd]
        lappend lines \
            [pwl vin_$enable [list 0 $vdd 0.3e-9 $vdd 0.4e-9 $level]] \
            [pwl vin_$data [list 0 [level $stored $vdd] 0.6e-9 [level $stored $vdd] 0.7e-9 [level $value $vdd]]] \
            [pwl vin_$data_n [list 0 [level [expr {!$stored}] $vdd] 0.6e-9 [level [expr {!$stored}] $vdd] 0.7e-9 [level [expr {!$value}] $vdd]]] \
            "tran 10e-12 20e-9 0 0.5e-9" \
            "let last = length(time) - 1" \
            "let power = -($vdd * i(vsupply)\[last\] + v($data)\[last\] * i(vin_$data)\[last\] + v($data_n)\[last\] * i(vin_$data_n)\[last\] + v($enable)\[last\] * i(vin_$enable)\[last\])" \
            "let supply = -power / $vdd" \
            "echo \"uxret leakage [state_key $state] \$&supply\"" \
            "destroy all"
    }

    # data to output while enabled, the other output at the least load
    lappend lines [pwl vin_$enable [list 0 $vdd 1 $vdd]]
    foreach {pin other output} [list $data $data_n Q $data_n $data Q_N] {
        set quiet [expr {$output eq "Q" ? "Q_N" : "Q"}]
        lappend lines "alter cload_$quiet = ${least_load}e-12"
        set stimulus [list "let rise = begin + ramp" "let fall = end1 + ramp" \
            [pwl vin_$pin [list 0 0 begin 0 rise $vdd end1 $vdd fall 0]] \
            [pwl vin_$other [list 0 $vdd begin $vdd rise 0 end1 0 fall $vdd]]]
        lappend lines {*}[table_runs $cell "$pin $output 0" $pin $output rise $stimulus]
    }

    # Enable to output: the enable falls, the data moves, and the enable
    # rises at begin. The second window repeats it with the old data.
    foreach {output old} {Q 0 Q_N 1} {
        set quiet [expr {$output eq "Q" ? "Q_N" : "Q"}]
        set new [expr {!$old}]
        lappend lines "alter cload_$quiet = ${least_load}e-12"
        set stimulus [list \
            "let fall1 = $early + ramp" "let rise1 = begin + ramp" "let fall2 = end1 + ramp" "let rise2 = second + ramp" \
            "let move1 = fall1 + $early" "let moved1 = move1 + $fast" "let move2 = fall2 + $early" "let moved2 = move2 + $fast" \
            [pwl vin_$enable [list 0 $vdd $early $vdd fall1 0 begin 0 rise1 $vdd end1 $vdd fall2 0 second 0 rise2 $vdd]] \
            [pwl vin_$data [list 0 [level $old $vdd] move1 [level $old $vdd] moved1 [level $new $vdd] move2 [level $new $vdd] moved2 [level $old $vdd]]] \
            [pwl vin_$data_n [list 0 [level $new $vdd] move1 [level $new $vdd] moved1 [level $old $vdd] move2 [level $old $vdd] moved2 [level $new $vdd]]]]
        set wait [enable_wait]
        set options [list begin "$wait + ramp" second "end1 + ramp + $wait" \
            edges {rise=1 rise=2} falling second]
        lappend lines {*}[table_runs $cell "$enable $output 0" $enable $output rise $stimulus $options]
    }

    # data pin charge with the latch holding, at the least slew
    set ramp $fast
    lappend lines "alter cload_Q = ${least_load}e-12" "alter cload_Q_N = ${least_load}e-12" \
        [pwl vin_$enable [list 0 $vdd 0.1e-9 $vdd 0.2e-9 0]]
    foreach {pin other} [list $data $data_n $data_n $data] {
        set times [list 0.5e-9 [expr {0.5e-9 + $ramp}] [expr {2.5e-9 + $ramp}] [expr {2.5e-9 + 2 * $ramp}] [expr {4.5e-9 + 2 * $ramp}]]
        lassign $times begin rise end1 fall stop
        lappend lines \
            [pwl vin_$pin [list 0 0 $begin 0 $rise $vdd $end1 $vdd $fall 0]] \
            [pwl vin_$other [list 0 $vdd $begin $vdd $rise 0 $end1 0 $fall $vdd]] \
            "tran [expr {$ramp / 50}] $stop 0 [expr {$ramp / 5}]" \
            "meas tran charge1 integ i(vin_$pin) from=$begin to=$end1" \
            "meas tran charge2 integ i(vin_$pin) from=$end1 to=$stop" \
            "echo \"uxret value capacitance:$pin \$&charge1 \$&charge2\"" \
            "destroy all"
    }

    # setup and hold, both at the same load on each output
    foreach value {1 0} {
        set old [level [expr {!$value}] $vdd]
        set new [level $value $vdd]
        set rising [expr {$value ? "rise" : "fall"}]
        set falling [expr {$value ? "fall" : "rise"}]
        set k 0
        foreach load [dict get $cell constraint_loads] {
            lappend lines "alter cload_Q = ${load}e-12" "alter cload_Q_N = ${load}e-12"
            set j 0
            foreach data_slew [dict get $cell constraint_slews] {
                set data_ramp [expr {$data_slew * 1e-9 / $span}]
                set most [expr {min(2e-12 + 18e-12 * $load / $greatest_load + $data_ramp / 200, $data_ramp / 5)}]

                # the write with the latch enabled throughout
                lappend lines [pwl vin_$enable [list 0 $vdd 1 $vdd]] \
                    [pwl vin_$data [list 0 $old 0.3e-9 $old [expr {0.3e-9 + $data_ramp}] $new]] \
                    [pwl vin_$data_n [list 0 $new 0.3e-9 $new [expr {0.3e-9 + $data_ramp}] $old]] \
                    "tran [expr {$most / 10}] [expr {2.3e-9 + $data_ramp + 12e-9 * $load / $greatest_load}] 0 $most" \
                    "meas tran written trig v($data) val=$middle $rising=1 targ v(Q) val=$middle $rising=1" \
                    "meas tran written_n trig v($data) val=$middle $rising=1 targ v(Q_N) val=$middle $falling=1" \
                    {set written = "$&written"} {set written_n = "$&written_n"} "destroy all" \
                    "let late = \$written" "if \$written_n > late" "let late = \$written_n" "end"

                set i 0
                foreach gate_slew [dict get $cell constraint_slews] {
                    set gate_ramp [expr {$gate_slew * 1e-9 / $span}]
                    set spread [expr {$gate_ramp / 2 + $data_ramp / 2}]

                    # The step follows the slower ramp, because the corners
                    # of the faster one are breakpoints that ngspice meets
                    # with small steps anyway. Against a step of 2.3 ps it
                    # moved a setup of 1.22 ns at tt by 1.5 ps.
                    set slower [expr {max($gate_ramp, $data_ramp)}]
                    set step [expr {min(2e-12 + 18e-12 * $load / $greatest_load + $slower / 200, $slower / 5)}]
                    lappend lines "let reach = $spread + 1.5 * late + 0.1e-9" "let settle = $data_ramp + 4 * late + 1e-9"

                    # the data moves probe before the enable falls
                    set body [list \
                        "let closing = [expr {0.3e-9 + $data_ramp / 2}] + reach" \
                        "let gate1 = closing - [expr {$gate_ramp / 2}]" "let gate2 = closing + [expr {$gate_ramp / 2}]" \
                        "let move = closing - probe" "let data1 = move - [expr {$data_ramp / 2}]" "let data2 = move + [expr {$data_ramp / 2}]" \
                        "let stop = gate2 + settle" \
                        "let seen = move + $pushout * \$written" "let seen_n = move + $pushout * \$written_n" \
                        [pwl vin_$enable [list 0 $vdd gate1 $vdd gate2 0]] \
                        [pwl vin_$data [list 0 $old data1 $old data2 $new]] \
                        [pwl vin_$data_n [list 0 $new data1 $new data2 $old]] \
                        "tran [expr {$step / 10}] \$&stop 0 $step" \
                        "meas tran crossed find v(Q) at=\$&seen" "meas tran crossed_n find v(Q_N) at=\$&seen_n" \
                        "let final = v(Q)\[length(time) - 1\]" "let final_n = v(Q_N)\[length(time) - 1\]"]
                    set condition [written $value $vdd]
                    lappend lines {*}[search setup:$value:$i:$j:$k [expr {-($spread + 0.2e-9)}] reach \
                        [dict get $constraint steps] [dict get $constraint resolution]e-9 $body $condition]

                    # the data leaves probe after the enable falls
                    set hold_body [list \
                        "let closing = [expr {0.3e-9 + $data_ramp / 2}] + reach" \
                        "let gate1 = closing - [expr {$gate_ramp / 2}]" "let gate2 = closing + [expr {$gate_ramp / 2}]" \
                        "let move = closing + probe" "let data1 = move - [expr {$data_ramp / 2}]" "let data2 = move + [expr {$data_ramp / 2}]" \
                        "let stop = data2 + settle" \
                        [pwl vin_$enable [list 0 $vdd gate1 $vdd gate2 0]] \
                        [pwl vin_$data [list 0 $new data1 $new data2 $old]] \
                        [pwl vin_$data_n [list 0 $old data1 $old data2 $new]] \
                        "tran [expr {$step / 10}] \$&stop 0 $step" \
                        "let final = v(Q)\[length(time) - 1\]" "let final_n = v(Q_N)\[length(time) - 1\]"]
                    if {$value} {
                        lappend hold_body "let moved = $vdd - vecmin(v(Q))" "let moved_n = vecmax(v(Q_N))"
                        set kept "final > [expr {$vdd - $near}] & final_n < $near"
                    } else {
                        lappend hold_body "let moved = vecmax(v(Q))" "let moved_n = $vdd - vecmin(v(Q_N))"
                        set kept "final < $near & final_n > [expr {$vdd - $near}]"
                    }

                    # the move of the outputs with the data changed long after
                    lappend lines "let probe = [expr {$spread + 0.3e-9}]" {*}$hold_body \
                        {set quiet = "$&moved"} {set quiet_n = "$&moved_n"} "destroy all"
                    lappend lines {*}[search hold:$value:$i:$j:$k -reach [expr {$spread + 0.3e-9}] \
                        [dict get $constraint steps] [dict get $constraint resolution]e-9 $hold_body \
                        "$kept & moved < \$quiet + $glitch & moved_n < \$quiet_n + $glitch"]
                    incr i
                }
                incr j
            }

            # least enable pulse, the data long settled before it
            set i 0
            foreach gate_slew [dict get $cell constraint_slews] {
                set gate_ramp [expr {$gate_slew * 1e-9 / $span}]
                set step [expr {min(2e-12 + 18e-12 * $load / $greatest_load + $gate_ramp / 200, $gate_ramp / 5)}]
                set opening [expr {0.3e-9 + $gate_ramp + 0.2e-9 + $fast + 0.3e-9 + $gate_ramp / 2}]
                set moves [list 0 $old [expr {0.5e-9 + $gate_ramp}] $old [expr {0.5e-9 + $gate_ramp + $fast}] $new]
                set moves_n [list 0 $new [expr {0.5e-9 + $gate_ramp}] $new [expr {0.5e-9 + $gate_ramp + $fast}] $old]
                set closed [list 0 $vdd 0.3e-9 $vdd [expr {0.3e-9 + $gate_ramp}] 0 \
                    [expr {$opening - $gate_ramp / 2}] 0 [expr {$opening + $gate_ramp / 2}] $vdd]

                # the write with the enable left high
                lappend lines [pwl vin_$enable $closed] [pwl vin_$data $moves] [pwl vin_$data_n $moves_n] \
                    "tran [expr {$step / 10}] [expr {$opening + $gate_ramp + 2e-9 + 12e-9 * $load / $greatest_load}] 0 $step" \
                    "meas tran opened trig v($enable) val=$middle rise=1 targ v(Q) val=$middle $rising=1" \
                    "meas tran opened_n trig v($enable) val=$middle rise=1 targ v(Q_N) val=$middle $falling=1" \
                    {set opened = "$&opened"} {set opened_n = "$&opened_n"} "destroy all" \
                    "let late = \$opened" "if \$opened_n > late" "let late = \$opened_n" "end" \
                    "let reach = [expr {$gate_ramp + 0.2e-9}] + 1.5 * late"

                set body [list \
                    "let width1 = $opening + probe - [expr {$gate_ramp / 2}]" "let width2 = width1 + $gate_ramp" \
                    "let stop = width2 + 4 * late + 1e-9" \
                    "let seen = $opening + $pushout * \$opened" "let seen_n = $opening + $pushout * \$opened_n" \
                    "alter @vin_$enable\[pwl\] = \[ [lrange $closed 0 end] \$&width1 $vdd \$&width2 0 \]" \
                    [pwl vin_$data $moves] [pwl vin_$data_n $moves_n] \
                    "tran [expr {$step / 10}] \$&stop 0 $step" \
                    "meas tran crossed find v(Q) at=\$&seen" "meas tran crossed_n find v(Q_N) at=\$&seen_n" \
                    "let final = v(Q)\[length(time) - 1\]" "let final_n = v(Q_N)\[length(time) - 1\]"]
                set condition [written $value $vdd]

                # a pulse no longer than its own edges is the least there is
                lappend lines {*}[search pulse:$value:$i:$k [expr {$gate_ramp + 1e-12}] reach \
                    [dict get $constraint steps] [dict get $constraint resolution]e-9 $body $condition 1]
                incr i
            }
            incr k
        }
    }
    lappend lines "echo \"uxret done\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The tables of one latch arc: delay and slew in ns, energy in pJ, and the
# trigger's charge as capacitance in pF. Each run's first output edge rises.
proc char::latch_arc_tables {run cell arc leakage} {
    variable arc_fields
    variable start
    set vdd [dict get $cell vdd]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set span [span]
    set edge [expr {[dict get $arc type] eq "rising_edge"}]

    set tables {}
    foreach slew [dict get $cell slews] {
        foreach load [dict get $cell loads] {
            foreach field $arc_fields value [dict get $run points [list $pin $output 0 $slew $load]] {
                set $field $value
            }
            set ramp [expr {$slew * 1e-9 / $span}]
            if {$edge} {
                set begin [expr {[enable_wait] + $ramp}]
                set second [expr {$end1 + $ramp + [enable_wait]}]
            } else {
                set begin [expr {$start * 1e-9}]
                set second $end1
            }
            foreach {level value} [list $level1 1 $level2 0] {
                if {abs($level - [level $value $vdd]) >= $char::settled / 100.0 * $vdd} {
                    error "$pin to $output at slew $slew ns and load $load pF: the output stands at $level V at the end of its window, not settled"
                }
            }
            set load_farads [expr {$load * 1e-12}]
            set energy1 [expr {-$supply1 * $vdd - $leakage * 1e-9 * ($end1 - $begin) - $load_farads * $vdd * $level1}]
            set energy2 [expr {-$supply2 * $vdd - $leakage * 1e-9 * ($end2 - $second)}]
            dict lappend tables cell_rise [expr {$delay1 * 1e9}]
            dict lappend tables rise_transition [expr {$slew1 * 1e9}]
            dict lappend tables rise_power [expr {$energy1 * 1e12}]
            dict lappend tables cell_fall [expr {$delay2 * 1e9}]
            dict lappend tables fall_transition [expr {$slew2 * 1e9}]
            dict lappend tables fall_power [expr {$energy2 * 1e12}]
            dict lappend tables rise_capacitance [expr {-$input1 / $vdd * 1e12}]
            dict lappend tables fall_capacitance [expr {$input2 / $vdd * 1e12}]
        }
    }
    return $tables
}

# a constraint's values in Liberty's order, the last index innermost
proc char::constraint_values {run name axes} {
    set values {}
    if {[llength $axes] == 3} {
        lassign $axes first second third
        for {set i 0} {$i < $first} {incr i} {
            for {set j 0} {$j < $second} {incr j} {
                for {set k 0} {$k < $third} {incr k} {
                    lappend values [expr {[dict get $run searches $name:$i:$j:$k] * 1e9}]
                }
            }
        }
    } else {
        lassign $axes first second
        for {set i 0} {$i < $first} {incr i} {
            for {set k 0} {$k < $second} {incr k} {
                lappend values [expr {[dict get $run searches $name:$i:$k] * 1e9}]
            }
        }
    }
    return $values
}

# the greater of two tables, point by point
proc char::greater {first second} {
    return [lmap a $first b $second {expr {max($a, $b)}}]
}

proc char::constraint_table {indent kind template indexes values} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind (\"$template\") \{"]
    set number 1
    foreach index $indexes {
        lappend lines "$pad    index_$number\([quoted $index]);"
        incr number
    }
    set rows [lmap row [rows $values [llength [lindex $indexes end]]] {quoted $row}]
    lappend lines "$pad    values([join $rows ", \\\n$pad           "]);" "$pad\}"
    return [join $lines \n]
}

proc char::latch_group {cell run area} {
    set vdd [dict get $cell vdd]
    set slews [dict get $cell slews]
    set loads [dict get $cell loads]
    set constraint_slews [dict get $cell constraint_slews]
    set constraint_loads [dict get $cell constraint_loads]
    set data [dict get $cell data]
    set data_n [dict get $cell data_n]
    set enable [dict get $cell enable]
    set name [dict get $cell name]

    set lines [list "    cell (\"$name\") \{" "        area : [figure $area];"]
    set total 0.0
    foreach state [dict get $cell states] {
        set power [leakage_power $run $cell $state]
        set total [expr {$total + $power}]
        lappend lines "        leakage_power () \{" \
            "            value : [figure $power];" \
            "            when : \"[when $state]\";" \
            "        \}"
    }
    set leakage [expr {$total / [llength [dict get $cell states]]}]
    lappend lines "        cell_leakage_power : [figure $leakage];"
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend lines "        pg_pin (\"$pin\") \{" \
            "            pg_type : \"$type\";" \
            "            voltage_name : \"$pin\";" \
            "        \}"
    }
    lappend lines "        latch (\"IQ\", \"IQ_N\") \{" \
        "            enable : \"$enable\";" \
        "            data_in : \"$data\";" \
        "        \}"

    set tables {}
    foreach arc [dict get $cell arcs] {
        dict set tables [dict get $arc pin] [dict get $arc output] [latch_arc_tables $run $cell $arc $leakage]
    }

    # Data pins take the greater charge of the latch enabled, from the arc
    # tables at their least slew and load, and holding, from a run of its
    # own. With the latch enabled a slower edge draws more charge, because
    # the storage node fights the driver for longer.
    set count [llength $constraint_slews]
    set axes [list $count $count [llength $constraint_loads]]
    set indexes [list $constraint_slews $constraint_slews $constraint_loads]
    foreach {pin output written} [list $data Q {1 0} $data_n Q_N {0 1}] {
        lassign [dict get $run values capacitance:$pin] charge1 charge2
        set figures [dict get $tables $pin $output]
        set rise [expr {max([lindex [dict get $figures rise_capacitance] 0], -$charge1 / $vdd * 1e12)}]
        set fall [expr {max([lindex [dict get $figures fall_capacitance] 0], $charge2 / $vdd * 1e12)}]
        lappend lines {*}[input_pin $pin $rise $fall [lindex $slews end]]

        # the pin rising writes the first value, and its falling the other
        lassign $written rising falling
        foreach kind {setup hold} {
            if {$kind eq "hold"} {
                lassign [list $falling $rising] rising falling
            }
            lappend lines "            timing () \{" \
                "                related_pin : \"$enable\";" \
                "                related_output_pin : \"$output\";" \
                "                timing_type : \"${kind}_falling\";" \
                [constraint_table 16 rise_constraint constraint_template $indexes [constraint_values $run $kind:$rising $axes]] \
                [constraint_table 16 fall_constraint constraint_template $indexes [constraint_values $run $kind:$falling $axes]] \
                "            \}"
        }
        lappend lines "        \}"
    }

    # enable, its charge the greater over the two outputs' arcs
    set rise {}
    set fall {}
    foreach output {Q Q_N} {
        lappend rise [lindex [dict get $tables $enable $output rise_capacitance] 0]
        lappend fall [lindex [dict get $tables $enable $output fall_capacitance] 0]
    }
    set pulse [greater [constraint_values $run pulse:1 [list $count [llength $constraint_loads]]] \
        [constraint_values $run pulse:0 [list $count [llength $constraint_loads]]]]
    lappend lines {*}[input_pin $enable [tcl::mathfunc::max {*}$rise] [tcl::mathfunc::max {*}$fall] [lindex $slews end] 1] \
        "            timing () \{" \
        "                related_pin : \"$enable\";" \
        "                related_output_pin : \"Q\";" \
        "                timing_type : \"min_pulse_width\";" \
        [constraint_table 16 rise_constraint pulse_template [list $constraint_slews $constraint_loads] $pulse] \
        "            \}" \
        "        \}"

    foreach output {Q Q_N} {
        lappend lines "        pin (\"$output\") \{" \
            "            direction : \"output\";" \
            "            function : \"[dict get $cell functions $output]\";" \
            "            max_capacitance : [figure [lindex $loads end]];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set pin [dict get $arc pin]
            lappend lines {*}[arc_groups $pin [dict get $arc sense] [dict get $arc type] \
                $slews $loads [dict get $tables $pin $output]]
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]\n
}
