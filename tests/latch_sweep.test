package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {library deck measure liberty} {
    source [file join $root char $part.tcl]
}
cd $root

# The DICE latch's setup for writing 1, stepped rather than bisected. The
# latch starts enabled with Q low, D rises and GATE falls. A step passes
# where Q and Q_N are past 50 % no later than 1.1 times their delay with
# GATE held high, and end within 10 % of their new rails.
namespace eval sweep {
    variable cell uxret_hv__dicelatch_1
    variable netlist build/extracted/uxret_hv__dicelatch_1.spice
    variable liberty build/lib/uxret_hv__tt_025C_3v30.lib
    variable vdd 3.3
    variable temp 25
    variable process tt
    variable nodes {D d D_N d_n GATE gate Q q Q_N q_n VGND 0 VNB 0 VPB vdd VPWR vdd}

    # GATE and D slew in ns, load on each of Q and Q_N in pF
    variable point {gate_slew 0.01 data_slew 0.01 load 0.0005}

    # data edge before GATE's, in ps
    variable window {first 80 step 1 count 161}

    # The longest time step is 2 ps, near the characteriser's 2.3 ps at
    # this point. 1 ps gives the same answer in twice the time.
    variable longest_step 2e-12

    variable pushout 1.1
    variable agreement 5
}

proc sweep::read_text {path what} {
    if {[catch {open $path} handle]} {
        error "$path: no $what"
    }
    set text [read $handle]
    close $handle
    return $text
}

# the instance line, each port on its node
proc sweep::instance {path} {
    variable cell
    variable nodes
    set text [read_text $path "extracted netlist"]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt" || [lindex $words 1] ne $cell} {
            continue
        }
        set ports [lrange $words 2 end]
        foreach port [dict keys $nodes] {
            if {$port ni $ports} {
                error "$path: $cell has no port $port"
            }
        }
        set line xcell
        foreach port $ports {
            if {![dict exists $nodes $port]} {
                error "$path: port $port of $cell is none of [dict keys $nodes]"
            }
            lappend line [dict get $nodes $port]
        }
        return [concat $line $cell]
    }
    error "$path: no .subckt $cell"
}

# each step's time, in ps
proc sweep::times {} {
    variable window
    set times {}
    for {set index 0} {$index < [dict get $window count]} {incr index} {
        lappend times [expr {[dict get $window first] + $index * [dict get $window step]}]
    }
    return $times
}

proc sweep::deck {} {
    variable cell
    variable netlist
    variable vdd
    variable temp
    variable process
    variable point
    variable window
    variable longest_step
    variable pushout
    set middle [expr {$vdd / 2.0}]
    set load [dict get $point load]
    set tran "tran [expr {$longest_step / 10}]"

    # full ramps of 20 to 80 % slews
    set gate_ramp [expr {[dict get $point gate_slew] * 1e-9 / 0.6}]
    set data_ramp [expr {[dict get $point data_slew] * 1e-9 / 0.6}]

    set lines [list "* $cell setup by a sweep of the data edge" {*}[char::model_lines $process] \
        ".option seed=1" ".temp $temp" ".include [file normalize $netlist]" [instance $netlist] \
        "vpower vdd 0 $vdd" "vgate gate 0 pwl(0 $vdd 1 $vdd)" "vdata d 0 pwl(0 0 1 0)" "vdata_n d_n 0 pwl(0 $vdd 1 $vdd)" \
        "cq q 0 ${load}p" "cq_n q_n 0 ${load}p" ".control" "set num_threads=1"]

    # reference delays with GATE high
    set begin 0.1e-9
    set end [expr {$begin + $data_ramp}]
    lappend lines \
        "alter @vdata\[pwl\] = \[ 0 0 $begin 0 $end $vdd \]" \
        "alter @vdata_n\[pwl\] = \[ 0 $vdd $begin $vdd $end 0 \]" \
        "$tran [expr {$end + 1.5e-9}] 0 $longest_step" \
        "meas tran written trig v(d) val=$middle rise=1 targ v(q) val=$middle rise=1" \
        "meas tran written_n trig v(d) val=$middle rise=1 targ v(q_n) val=$middle fall=1" \
        {echo "uxret reference $&written $&written_n"} \
        {set written = "$&written"} {set written_n = "$&written_n"} "destroy all"

    # GATE falls at the same time in every step, and D at the largest
    # setup begins its ramp at begin. Each run ends 0.5 ns after GATE has
    # fallen, four times Q's reference delay.
    set closing [expr {$begin + $data_ramp / 2 + [lindex [times] end] * 1e-12}]
    set gate1 [expr {$closing - $gate_ramp / 2}]
    set gate2 [expr {$closing + $gate_ramp / 2}]
    set stop [expr {$gate2 + 0.5e-9}]
    lappend lines \
        "alter @vgate\[pwl\] = \[ 0 $vdd $gate1 $vdd $gate2 0 \]" \
        "let index = 0" \
        "while index < [dict get $window count]" \
        "let setup = ([dict get $window first] + index * [dict get $window step]) * 1e-12" \
        "let move = $closing - setup" \
        "let data1 = move - [expr {$data_ramp / 2}]" \
        "let data2 = move + [expr {$data_ramp / 2}]" \
        "let seen = move + $pushout * \$written" \
        "let seen_n = move + $pushout * \$written_n" \
        "alter @vdata\[pwl\] = \[ 0 0 \$&data1 0 \$&data2 $vdd \]" \
        "alter @vdata_n\[pwl\] = \[ 0 $vdd \$&data1 $vdd \$&data2 0 \]" \
        "$tran $stop 0 $longest_step" \
        "meas tran crossed find v(q) at=\$&seen" \
        "meas tran crossed_n find v(q_n) at=\$&seen_n" \
        "let final = v(q)\[length(time) - 1\]" \
        "let final_n = v(q_n)\[length(time) - 1\]" \
        {echo "uxret step $&index $&crossed $&crossed_n $&final $&final_n"} \
        "destroy all" \
        "let index = index + 1" \
        "end" \
        {echo "uxret done"} "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# the reference delays and each step's levels, in the order of the steps
proc sweep::read_output {text count} {
    set reference {}
    set steps {}
    set done 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "uxret"} {
            continue
        }
        switch -- [lindex $words 1] {
            reference {
                set values [lrange $words 2 end]
                if {[llength $values] != 2 || ![char::number [lindex $values 0]] || ![char::number [lindex $values 1]]} {
                    error "garbled reference line in ngspice's output, so a reference delay was not measured: $line"
                }
                if {[lindex $values 0] <= 0 || [lindex $values 1] <= 0} {
                    error "a reference delay in ngspice's output is no positive time: $line"
                }
                set reference $values
            }
            step {
                set values [lrange $words 2 end]
                if {[llength $values] != 5} {
                    error "garbled step line in ngspice's output: $line"
                }
                foreach value $values {
                    if {![char::number $value]} {
                        error "garbled step line in ngspice's output: $line"
                    }
                }
                set index [expr {int([lindex $values 0])}]
                if {$index != [lindex $values 0] || $index != [llength $steps]} {
                    error "ngspice printed step [lindex $values 0] where step [llength $steps] was due: $line"
                }
                lappend steps [lrange $values 1 end]
            }
            done {
                set done 1
            }
            default {
                error "unknown line in ngspice's output: $line"
            }
        }
    }
    if {!$done} {
        error "the ngspice output ends before 'uxret done', so the run was cut short"
    }
    if {$reference eq ""} {
        error "no reference line in ngspice's output"
    }
    if {[llength $steps] != $count} {
        error "ngspice's output holds [llength $steps] of $count step lines, so an outcome is missing"
    }
    return [list $reference $steps]
}

# each step's time and whether it wrote 1 in time
proc sweep::outcomes {times steps} {
    variable vdd
    set middle [expr {$vdd / 2.0}]
    set near [expr {$vdd * 0.1}]
    set outcomes {}
    foreach time $times levels $steps {
        lassign $levels crossed crossed_n final final_n
        set pass [expr {$crossed > $middle && $crossed_n < $middle && $final > $vdd - $near && $final_n < $near}]
        lappend outcomes $time $pass
    }
    return $outcomes
}

# The least passing time, where the steps fail below it and pass from it
# on. A window that does not hold the change, or a change back, is an error.
proc sweep::least_passing {outcomes} {
    if {[llength $outcomes] < 4} {
        error "the sweep has [expr {[llength $outcomes] / 2}] steps, too few to find a change"
    }
    lassign $outcomes first pass
    if {$pass} {
        error "the first step, at $first ps, already passes, so the setup may lie below the window"
    }
    lassign [lrange $outcomes end-1 end] last pass
    if {!$pass} {
        error "the last step, at $last ps, still fails, so the setup lies above the window"
    }
    set least ""
    set previous ""
    foreach {time pass} $outcomes {
        if {$previous ne "" && $time <= $previous} {
            error "the step at $time ps follows the one at $previous ps, so the steps are out of order"
        }
        set previous $time
        if {$pass && $least eq ""} {
            set least $time
        } elseif {!$pass && $least ne ""} {
            error "the step at $time ps fails after the one at $least ps passed, so the outcome changes more than once"
        }
    }
    return $least
}

proc sweep::run {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set handle [open $folder/deck.sp w]
    puts -nonewline $handle $deck
    close $handle
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp} sh $folder >& $folder/ngspice.out} problem]} {
        error "ngspice failed ($problem); its output is $folder/ngspice.out"
    }
    return [read_text $folder/ngspice.out "ngspice output"]
}

# the swept setup in ns
proc sweep::setup {folder} {
    set times [times]
    set text [run $folder [deck]]
    if {[catch {read_output $text [llength $times]} result]} {
        error "$result (in $folder/ngspice.out)"
    }
    set steps [lindex $result 1]
    if {[catch {least_passing [outcomes $times $steps]} least]} {
        error "$least (in $folder/ngspice.out)"
    }
    return [expr {$least / 1000.0}]
}

# position of a number in a Liberty index
proc sweep::position {index value what source} {
    set points [lmap item [split $index ,] {string trim $item}]
    set position 0
    foreach item $points {
        if {[char::number $item] && abs($item - $value) <= 1e-9 * abs($value)} {
            return $position
        }
        incr position
    }
    error "$source: $what ([join $points ", "]) has no point $value"
}

proc sweep::only {found what source} {
    if {[llength $found] != 1} {
        error "$source: [llength $found] $what where one was due"
    }
    return [lindex $found 0 3]
}

# the characteriser's setup for writing 1 at the point, in ns
proc sweep::liberty_setup {path} {
    variable cell
    variable point
    set text [read_text $path "Liberty; make lib writes it"]
    set top [char::parse_liberty $text $path]
    set library [only [char::groups $top library] "library groups" $path]
    set group [only [char::groups $library cell $cell] "cell groups $cell" $path]
    set pin [only [char::groups $group pin D] "pin groups D in $cell" $path]
    set setup {}
    foreach timing [char::groups $pin timing] {
        if {![catch {char::attribute [lindex $timing 3] timing_type} type] && $type eq "setup_falling"} {
            lappend setup $timing
        }
    }
    set timing [only $setup "setup_falling timing groups of pin D in $cell" $path]
    set table [only [char::groups $timing rise_constraint] "rise_constraint tables in the setup_falling group of pin D" $path]

    set where "$path: the setup_falling rise_constraint of pin D in $cell"
    set positions {}
    set sizes {}
    foreach number {1 2 3} key {gate_slew data_slew load} {
        if {[catch {char::complex $table index_$number} index]} {
            error "$where has no index_$number"
        }
        lappend positions [position [lindex $index 0] [dict get $point $key] index_$number $where]
        lappend sizes [llength [split [lindex $index 0] ,]]
    }
    if {[catch {char::complex $table values} rows]} {
        error "$where has no values"
    }
    set values [lmap item [split [join $rows ,] ,] {string trim $item}]
    lassign $sizes first second third
    if {[llength $values] != $first * $second * $third} {
        error "$where holds [llength $values] values for $first by $second by $third points"
    }
    lassign $positions i j k
    set value [lindex $values [expr {($i * $second + $j) * $third + $k}]]
    if {![char::number $value]} {
        error "$where holds $value"
    }
    return $value
}

proc sweep::compare {swept listed} {
    variable agreement
    if {$listed <= 0} {
        error "the Liberty's setup of $listed ns is no positive time to compare with"
    }
    set percent [expr {100.0 * ($swept - $listed) / $listed}]
    if {abs($percent) > $agreement} {
        return [format "the sweep's %.4f ns and the Liberty's %s ns differ by %.1f %%" $swept $listed $percent]
    }
    return "within $agreement %"
}

# outcomes with the change at 140 ps
set passing {}
foreach time {120 130 140 150 160} {
    lappend passing $time [expr {$time >= 140}]
}

test latch-sweep-least {the least passing time is where the outcomes change} -body {
    sweep::least_passing $passing
} -result 140

test latch-sweep-first-passes {a window whose first step passes is an error} -body {
    sweep::least_passing [lreplace $passing 1 1 1]
} -returnCodes error -result {the first step, at 120 ps, already passes, so the setup may lie below the window}

test latch-sweep-last-fails {a window whose last step fails is an error} -body {
    sweep::least_passing [lreplace $passing end end 0]
} -returnCodes error -result {the last step, at 160 ps, still fails, so the setup lies above the window}

test latch-sweep-changes-back {a step that fails above a passing one is an error} -body {
    sweep::least_passing [lreplace $passing 7 7 0]
} -returnCodes error -result {the step at 150 ps fails after the one at 140 ps passed, so the outcome changes more than once}

# ngspice's lines for the steps at 120 to 160 ps, Q written in time from 140 ps
set written {{0.2 3.1 0 3.3} {1.2 1.5 3.3 0} {1.7 1.4 3.3 0} {1.8 1.4 3.3 0} {1.8 1.4 3.3 0}}

proc output {{levels {}}} {
    global written
    if {$levels eq ""} {
        set levels $written
    }
    set lines {"Circuit: * uxret_hv__dicelatch_1 setup by a sweep" "uxret reference 1.21778E-10 6.26904E-11"}
    set index 0
    foreach step $levels {
        lappend lines "crossed = [lindex $step 0]" "uxret step $index $step"
        incr index
    }
    lappend lines "uxret done"
    return [join $lines \n]\n
}

test latch-sweep-read {the steps' levels become outcomes} -body {
    lassign [sweep::read_output [output] 5] reference steps
    list $reference [sweep::least_passing [sweep::outcomes {120 130 140 150 160} $steps]]
} -result {{1.21778E-10 6.26904E-11} 140}

foreach {level position value} {"Q in time" 0 1.6 "Q_N in time" 1 1.7 "Q at the end" 2 2.9 "Q_N at the end" 3 0.4} {
    test "latch-sweep-judged-[string map {" " -} $level]" "the step at 140 ps fails with only $level short" -body {
        set levels [lreplace $written 2 2 [lreplace [lindex $written 2] $position $position $value]]
        lassign [sweep::read_output [output $levels] 5] reference steps
        sweep::least_passing [sweep::outcomes {120 130 140 150 160} $steps]
    } -result 150
}

test latch-sweep-cut {an output with no final marker is an error} -body {
    sweep::read_output [string map {"uxret done\n" ""} [output]] 5
} -returnCodes error -result {the ngspice output ends before 'uxret done', so the run was cut short}

test latch-sweep-missing {an output with a step line left out is an error} -body {
    sweep::read_output [regsub {uxret step 4 [^\n]*\n} [output] ""] 5
} -returnCodes error -result {ngspice's output holds 4 of 5 step lines, so an outcome is missing}

test latch-sweep-skipped {a step line out of turn is an error} -body {
    sweep::read_output [regsub {uxret step 2 [^\n]*\n} [output] ""] 5
} -returnCodes error -result {ngspice printed step 3 where step 2 was due: uxret step 3 1.8 1.4 3.3 0}

test latch-sweep-failed-measure {a step whose measure failed is an error} -body {
    sweep::read_output [string map {"uxret step 1 1.2" "uxret step 1 \$&crossed"} [output]] 5
} -returnCodes error -result {garbled step line in ngspice's output: uxret step 1 $&crossed 1.5 3.3 0}

test latch-sweep-reference {an output whose reference delay was not measured is an error} -body {
    sweep::read_output [string map {" 6.26904E-11" ""} [output]] 5
} -returnCodes error -result {garbled reference line in ngspice's output, so a reference delay was not measured: uxret reference 1.21778E-10}

# a Liberty with the cell's setup table, the point's value first
proc liberty {{timing_type setup_falling}} {
    return "library (made) \{
    cell (\"uxret_hv__dicelatch_1\") \{
        pin (\"D\") \{
            timing () \{
                related_pin : \"GATE\";
                timing_type : \"$timing_type\";
                rise_constraint (\"constraint_template\") \{
                    index_1(\"0.01, 0.122474\");
                    index_2(\"0.01, 0.122474\");
                    index_3(\"0.0005, 0.005\");
                    values(\"0.125, 0.2\", \"0.3, 0.4\", \\
                           \"0.5, 0.6\", \"0.7, 0.8\");
                \}
            \}
        \}
    \}
\}
"
}

test latch-sweep-liberty {the rise_constraint of the setup_falling group at the first point} -body {
    sweep::liberty_setup [makeFile [liberty] latch_sweep.lib]
} -cleanup {
    removeFile latch_sweep.lib
} -result 0.125

test latch-sweep-liberty-no-setup {a Liberty without the setup group is an error} -body {
    sweep::liberty_setup [makeFile [liberty hold_falling] latch_sweep.lib]
} -cleanup {
    removeFile latch_sweep.lib
} -returnCodes error -match glob -result {*latch_sweep.lib: 0 setup_falling timing groups of pin D in uxret_hv__dicelatch_1 where one was due}

test latch-sweep-liberty-no-point {a table without the point is an error} -body {
    sweep::liberty_setup [makeFile [string map {"0.0005, 0.005" "0.001, 0.005"} [liberty]] latch_sweep.lib]
} -cleanup {
    removeFile latch_sweep.lib
} -returnCodes error -match glob -result {*the setup_falling rise_constraint of pin D in uxret_hv__dicelatch_1: index_3 (0.001, 0.005) has no point 0.0005}

test latch-sweep-liberty-missing {a missing Liberty is an error} -body {
    sweep::liberty_setup [file join [temporaryDirectory] absent.lib]
} -returnCodes error -match glob -result {*absent.lib: no Liberty; make lib writes it}

test latch-sweep-agrees {the swept setup is within 5 % of the Liberty's} -body {
    set swept [sweep::setup [file join [temporaryDirectory] latch_sweep]]
    puts "latch_sweep: setup for writing 1 at GATE and D slew 0.01 ns and 0.0005 pF, by the sweep: $swept ns"
    set listed [sweep::liberty_setup $sweep::liberty]
    puts "latch_sweep: the same in $sweep::liberty: $listed ns"
    set verdict [sweep::compare $swept $listed]
} -cleanup {
    # the run folder stays where the test failed, for its ngspice.out
    if {[info exists verdict] && $verdict eq "within 5 %"} {
        file delete -force [file join [temporaryDirectory] latch_sweep]
    }
} -result {within 5 %}

cleanupTests
