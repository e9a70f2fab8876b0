package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
foreach part {library function deck measure liberty} {
    source [file join $root char $part.tcl]
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# What ngspice prints for a cell's deck, made up: every leakage state and
# every point of every arc, each side state slower by its index.
proc made_up_output {cell} {
    set vdd [dict get $cell vdd]
    set lines {}
    foreach state [dict get $cell states] {
        lappend lines "uxret leakage [char::state_key $state] -1e-11"
    }
    foreach arc [dict get $cell arcs] {
        set positive [expr {[dict get $arc sense] eq "positive_unate"}]
        set levels [expr {$positive ? [list $vdd 0] : [list 0 $vdd]}]
        set index 0
        foreach side [dict get $arc states] {
            set delay [expr {1e-10 * ($index + 1)}]
            foreach slew [dict get $cell slews] {
                foreach load [dict get $cell loads] {
                    lappend lines "uxret arc [dict get $arc pin] [dict get $arc output] $index $slew $load\
                        $delay $delay 5e-11 5e-11 -2e-14 -1e-15 -3e-15 3e-15 $levels 1e-08 2e-08"
                }
            }
            incr index
        }
    }
    lappend lines "uxret done"
    return [join $lines \n]\n
}

# A folder laid out as the project for one uxret_hv__inv_1 run, with an
# ngspice on PATH that prints the given text and exits with the given status.
proc characterise {text {status 0} {corner tt_025C_3v30} {netlist 1}} {
    global root cases
    set folder [makeDirectory characterise]
    file mkdir $folder/bin $folder/build/hv/lef $folder/build/hv/verilog $folder/build/extracted
    if {$netlist} {
        file copy $cases/uxret_hv__inv_1.spice $folder/build/extracted/
    }
    file copy $cases/uxret_hv__inv_1.lef $folder/build/hv/lef/
    file copy $root/cells/inv_1/uxret_hd__inv_1.v $folder/build/hv/verilog/uxret_hv__inv_1.v
    write_file $folder/canned.out $text
    write_file $folder/bin/ngspice "#!/bin/sh\ncat '$folder/canned.out'\nexit $status\n"
    file attributes $folder/bin/ngspice -permissions 0755

    set output $folder/out/uxret_hv__inv_1.lib
    set path $::env(PATH)
    set ::env(PATH) $folder/bin:$path
    set failed [catch {
        exec sh -c {cd "$1" && shift && exec tclsh "$@"} sh $folder \
            $root/char/characterise.tcl uxret_hv inv_1 $corner $output 2>@1
    } message]
    set ::env(PATH) $path
    regsub {\nchild process exited abnormally$} $message "" message
    set left [glob -nocomplain -directory $folder/out *]
    return [list $failed $message [llength $left]]
}

cd $root
set inv [char::describe uxret_hv inv_1 tt_025C_3v30 $cases/uxret_hv__inv_1.spice]

test char-good {a clean run gives the cell group, with area, leakage and the arc's four tables} -body {
    lassign [characterise [made_up_output $inv]] failed message left
    set group [read_file [file join [temporaryDirectory] characterise out uxret_hv__inv_1.lib]]
    list $failed $left [regexp {area : 5.8608;} $group] [regexp -all {when : } $group] \
        [regexp -all {(cell_rise|cell_fall|rise_transition|fall_transition) \("delay_template"\)} $group]
} -cleanup {
    removeDirectory characterise
} -result {0 1 1 2 4}

test char-untriggered {a measure that does not trigger fails and leaves no Liberty} -body {
    set text [made_up_output $inv]
    regsub {(uxret arc A Y 0 0.01 0.0005) \S+} $text {\1} text
    characterise $text
} -cleanup {
    removeDirectory characterise
} -match glob -result {1 {*uxret_hv inv_1 at tt_025C_3v30: ngspice line 3: a measure did not trigger, so the arc line holds 11 of 12 values*} 0}

test char-truncated {an ngspice output cut short fails and leaves no Liberty} -body {
    set text [made_up_output $inv]
    characterise [string range $text 0 [string first "uxret arc A Y 0 0.1224745" $text]-1]
} -cleanup {
    removeDirectory characterise
} -match glob -result {1 {*at tt_025C_3v30: the ngspice output ends before 'uxret done', so the run was cut short*} 0}

test char-nan {a NaN among the measures fails and leaves no Liberty} -body {
    set text [made_up_output $inv]
    regsub {(uxret arc A Y 0 0.05313293 0.002769829) \S+} $text {\1 nan} text
    characterise $text
} -cleanup {
    removeDirectory characterise
} -match glob -result {1 {*at tt_025C_3v30: ngspice line * delay1 is nan, not a number*} 0}

test char-ngspice-failed {a failed ngspice run stops with the cell, corner and cause} -body {
    characterise [made_up_output $inv] 1
} -cleanup {
    removeDirectory characterise
} -match glob -result {1 {char/characterise.tcl: uxret_hv inv_1 at tt_025C_3v30: ngspice failed (*)*} 0}

test char-ngspice-error {an ngspice error line fails the run though it exits 0} -body {
    set text [made_up_output $inv]
    characterise "Error: measure  delay1  trig : out of interval\n$text"
} -cleanup {
    removeDirectory characterise
} -match glob -result {1 {*ngspice line 1: Error: measure  delay1  trig : out of interval*} 0}

test char-no-netlist {a cell with no extracted netlist stops with the cell, corner and cause} -body {
    characterise [made_up_output $inv] 0 tt_025C_3v30 0
} -cleanup {
    removeDirectory characterise
} -match glob -result {1 {char/characterise.tcl: uxret_hv inv_1 at tt_025C_3v30: build/extracted/uxret_hv__inv_1.spice: no extracted netlist} 0}

test char-unknown-corner {an unknown corner stops with the cell, corner and cause} -body {
    characterise [made_up_output $inv] 0 nokit_025C_3v30
} -cleanup {
    removeDirectory characterise
} -match glob -result {1 {char/characterise.tcl: uxret_hv inv_1 at nokit_025C_3v30: unknown corner nokit_025C_3v30*} 0}

test char-other-corner {a corner of the other library is refused} -body {
    characterise [made_up_output $inv] 0 tt_025C_1v80
} -cleanup {
    removeDirectory characterise
} -match glob -result {1 {*uxret_hv is not characterised at tt_025C_1v80*} 0}

test char-unsettled {an output that has not settled after every hold fails} -body {
    set text [made_up_output $inv]
    characterise [string map {"uxret arc A Y 0 0.01 0.0005 " "uxret unsettled A Y 0 0.01 0.0005\nuxret arc A Y 0 0.01 0.0005 "} $text]
} -cleanup {
    removeDirectory characterise
} -match glob -result {1 {*A Y in side state 0 at slew 0.01 ns and load 0.0005 pF has not settled after 4 holds*} 0}

# the limit is 1 % of 3.3 V, 0.033 V
proc settled_run {level} {
    global inv
    set text [made_up_output $inv]
    regsub {(uxret arc A Y 0 0.01 0.0005 (\S+ ){8})\S+} $text "\\1$level" text
    char::arc_tables [char::read_run $text $inv] $inv [lindex [dict get $inv arcs] 0]
}

test char-settled-under {an output 0.0329 V from its rail at the end of its window is settled} -body {
    llength [dict get [settled_run 0.0329] cell_fall]
} -result 49

test char-settled-past {an output 0.0331 V from its rail at the end of its window fails} -body {
    settled_run 0.0331
} -returnCodes error -match glob -result {A to Y at slew 0.01 ns and load 0.0005 pF: the output stands at 0.0331 V*not settled}

test char-slowest-first {the slower side state is picked when it comes first} -body {
    char::slowest {{2e-10 1 a} {1e-10 2 b}}
} -result {2e-10 1 a}

test char-slowest-second {the slower side state is picked when it comes second} -body {
    char::slowest {{1e-10 2 b} {2e-10 1 a}}
} -result {2e-10 1 a}

# maj3_1's arc from A runs in two side states; the made-up output makes the
# second one slower, and a swapped copy makes the first one slower
test char-slowest-arc {each table point takes the side state with the slower delay, in either order} -body {
    set maj3 [dict replace $inv name uxret_hv__maj3_1 inputs {A B C} outputs Y \
        functions {Y (A&B)|(C&(A|B))}]
    dict set maj3 arcs [char::arcs [dict get $maj3 functions] {A B C}]
    dict set maj3 states [char::assignments {A B C}]
    set arc [lindex [dict get $maj3 arcs] 0]
    set text [made_up_output $maj3]
    set forward [dict get [char::arc_tables [char::read_run $text $maj3] $maj3 $arc] cell_rise]
    set swapped [string map {"uxret arc A Y 0 " "uxret arc A Y 1 " "uxret arc A Y 1 " "uxret arc A Y 0 "} $text]
    set backward [dict get [char::arc_tables [char::read_run $swapped $maj3] $maj3 $arc] cell_rise]
    list [dict get $arc states] [lsort -unique $forward] [lsort -unique $backward]
} -result {{{B 0 C 1} {B 1 C 0}} 0.2 0.2}

test char-area {the area of uxret_hv__inv_1 is its LEF width, 1.44 um, times the row, 4.07 um} -body {
    char::area $cases/uxret_hv__inv_1.lef uxret_hv__inv_1 4.07
} -result 5.8608

test char-area-garbled {a SIZE line without BY fails with the file} -body {
    char::area $cases/size_garbled.lef uxret_hv__inv_1 4.07
} -returnCodes error -match glob -result {*size_garbled.lef: MACRO uxret_hv__inv_1 has a SIZE line that is not*}

test char-area-missing {a LEF without the cell fails} -body {
    char::area $cases/uxret_hv__inv_1.lef uxret_hv__maj3_1 4.07
} -returnCodes error -match glob -result {*no SIZE in MACRO uxret_hv__maj3_1}

# merge
proc merge {args} {
    global root
    set output [file join [temporaryDirectory] merged uxret_hv__tt_025C_3v30.lib]
    set failed [catch {exec tclsh $root/char/merge.tcl uxret_hv tt_025C_3v30 $output {*}$args 2>@1} message]
    regsub {\nchild process exited abnormally$} $message "" message
    list $failed $message [file exists $output]
}

test char-merge-no-group {a cell group file that holds no cell group fails and leaves no Liberty} -body {
    set folder [makeDirectory fragments]
    file copy $cases/no_group.lib $folder/uxret_hv__inv_1.lib
    lassign [merge $folder/uxret_hv__inv_1.lib] failed message left
    list $failed $message $left
} -cleanup {
    removeDirectory fragments
    removeDirectory merged
} -match glob -result {1 {char/merge.tcl: */uxret_hv__inv_1.lib: holds {pin A}, not the one cell group uxret_hv__inv_1} 0}

test char-merge-cut {a cell group that is not closed fails and leaves no Liberty} -body {
    set folder [makeDirectory fragments]
    file copy $cases/cut.lib $folder/uxret_hv__inv_1.lib
    merge $folder/uxret_hv__inv_1.lib
} -cleanup {
    removeDirectory fragments
    removeDirectory merged
} -match glob -result {1 {char/merge.tcl: */uxret_hv__inv_1.lib: a group is not closed, so the text is cut off} 0}

test char-merge-missing {a missing cell group file fails and leaves no Liberty} -body {
    merge [file join [temporaryDirectory] nowhere uxret_hv__inv_1.lib]
} -cleanup {
    removeDirectory merged
} -match glob -result {1 {*no cell group for uxret_hv__inv_1 at tt_025C_3v30} 0}

# functions
test char-function-primitive {a gate primitive gives the function} -body {
    char::verilog_functions [file join $root cells inv_1 uxret_hd__inv_1.v]
} -result {Y !A}

test char-function-assign {an assign gives the function} -body {
    char::verilog_functions [file join $root cells maj3_1 uxret_hd__maj3_1.v]
} -result {Y (A&B)|(C&(A|B))}

test char-function-not-unate {an arc that is not unate is refused} -body {
    char::arcs {Y A^B} {A B}
} -returnCodes error -result {the arc from A to Y is not unate, which the characteriser does not handle yet}

test char-interpolate-outside {a point outside a table's index fails} -body {
    char::interpolate {{0.01 0.1} {0.001 0.01} {{1 2} {3 4}}} 0.2 0.005
} -returnCodes error -result {0.2 lies outside the table's index 0.01 to 0.1}

# the bisection, on an RC whose answer is worked out by hand
proc rc_search {steps {low 100} {high 10000} {floor 0}} {
    set folder [makeDirectory search]
    set lines {"* rc" "vin in 0 pulse(0 1 0.1n 1p 1p 10n 20n)" "r1 in out 1k" "c1 out 0 1p" ".control"}
    lappend lines {*}[char::search resistance $low $high $steps 1 \
        {"alter r1 = $&probe" "tran 1p 9n" "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1"} \
        {delay > 1e-9} $floor]
    lappend lines {echo "uxret done"} quit .endc .end
    write_file $folder/deck.sp [join $lines \n]\n
    catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp} sh $folder 2>@1} output
    dict get [char::read_run $output {states {} arcs {} searches resistance}] searches resistance
}

test char-search {the bisection finds the resistance that delays 1 ns into 1 pF, 1 ns / (1 pF ln 2)} -body {
    set found [rc_search 40]
    expr {abs($found - 1e-9 / (1e-12 * log(2))) < 2}
} -cleanup {
    removeDirectory search
} -result 1

test char-search-limit {a bisection that reaches its step limit fails with a message} -body {
    rc_search 3
} -cleanup {
    removeDirectory search
} -returnCodes error -match glob -result {ngspice line *: the search resistance reached its step limit before its bracket closed}

test char-search-top {a bisection whose condition fails at the top of its bracket fails with a message} -body {
    rc_search 40 100 1000
} -cleanup {
    removeDirectory search
} -returnCodes error -match glob -result {ngspice line *: the search resistance fails at the top of its bracket or holds at the bottom, so it has no answer inside it}

test char-search-bottom {a bisection whose condition holds at the bottom of its bracket fails with a message} -body {
    rc_search 40 2000 10000
} -cleanup {
    removeDirectory search
} -returnCodes error -match glob -result {ngspice line *: the search resistance fails at the top of its bracket or holds at the bottom, so it has no answer inside it}

test char-search-floor {with a floor, a condition that holds at the bottom gives the bottom} -body {
    rc_search 40 2000 10000 1
} -cleanup {
    removeDirectory search
} -result 2000

# The specify delay of uxret_hv__inv_1's fall, read from the committed
# Liberty by hand: input slew 0.1 ns lies between the third and fourth
# index points and load 0.005 pF between the third and fourth.
test char-specify {the Verilog fall delay of uxret_hv__inv_1 is its cell_fall table at 0.1 ns and 0.005 pF} -body {
    set text [read_file [file join $root lib uxret_hv__tt_025C_3v30.lib]]
    set cell [string range $text [string first {cell ("uxret_hv__inv_1")} $text] end]
    regexp {cell_fall \("[^"]*"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\(([^;]*)\);} $cell \
        -> slews loads values
    set slews [split [string map {" " ""} $slews] ,]
    set loads [split [string map {" " ""} $loads] ,]
    set rows [regexp -all -inline {"[^"]*"} $values]
    set low [split [string map {{"} "" " " ""} [lindex $rows 2]] ,]
    set high [split [string map {{"} "" " " ""} [lindex $rows 3]] ,]
    set across [expr {(0.1 - [lindex $slews 2]) / ([lindex $slews 3] - [lindex $slews 2])}]
    set along [expr {(0.005 - [lindex $loads 2]) / ([lindex $loads 3] - [lindex $loads 2])}]
    set below [expr {[lindex $low 2] + $along * ([lindex $low 3] - [lindex $low 2])}]
    set above [expr {[lindex $high 2] + $along * ([lindex $high 3] - [lindex $high 2])}]
    set hand [format %.3f [expr {$below + $across * ($above - $below)}]]
    set verilog [read_file [file join $root verilog uxret_hv.v]]
    set module [string range $verilog [string first "module uxret_hv__inv_1" $verilog] end]
    regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} $module -> rise fall
    list [expr {[lindex $slews 2] < 0.1 && 0.1 < [lindex $slews 3]}] \
        [expr {[lindex $loads 2] < 0.005 && 0.005 < [lindex $loads 3]}] [expr {$fall eq $hand}]
} -result {1 1 1}

# The made-up output draws 3 fC in both side states of A; here one draws
# 5 fC, 1.515 fF over 3.3 V, in the first state and then in the second.
proc maj3_cell {} {
    global inv
    set maj3 [dict replace $inv name uxret_hv__maj3_1 inputs {A B C} outputs Y functions {Y (A&B)|(C&(A|B))}]
    dict set maj3 arcs [char::arcs [dict get $maj3 functions] {A B C}]
    dict set maj3 states [char::assignments {A B C}]
    return $maj3
}

proc rise_capacitance {index} {
    set maj3 [maj3_cell]
    set text [made_up_output $maj3]
    regsub -all "(uxret arc A Y $index (\\S+ ){8})-3e-15" $text {\1-5e-15} text
    set arc [lindex [dict get $maj3 arcs] 0]
    lsort -unique [dict get [char::arc_tables [char::read_run $text $maj3] $maj3 $arc] rise_capacitance]
}

test char-greatest-first {the greater input charge gives the capacitance when its side state comes first} -body {
    format %.6f [rise_capacitance 0]
} -result 0.001515

test char-greatest-second {the greater input charge gives the capacitance when its side state comes second} -body {
    format %.6f [rise_capacitance 1]
} -result 0.001515

# A second simulation of uxret_hv__inv_1 at tt_025C_3v30, in a deck of its
# own: one cycle at the table point of input slew 0.1224745 ns and load
# 6.519202 fF, in one window, with the kit's models through .lib. Its supply
# energy, less the load's CV2, is held to the Liberty's rise_power plus
# fall_power at that point within 3 %, the input's charge over the rising
# half to rise_capacitance within 2 %, and the supply current at A low to
# the leakage of !A within 1 %. It needs the netlist that make lib extracts.
proc liberty_row {text kind row} {
    set pattern [string map [list KIND $kind] {KIND \("[^"]*"\) \{[^;]*;[^;]*;\s*values\(([^;]*)\);}]
    regexp $pattern $text -> values
    set rows [regexp -all -inline {"[^"]*"} $values]
    return [split [string map {{"} "" " " ""} [lindex $rows $row]] ,]
}

test char-second-simulation {energy, input capacitance and leakage of uxret_hv__inv_1 agree with a deck of their own} -setup {
    set folder [makeDirectory second]
} -body {
    set netlist [file join $root build extracted uxret_hv__inv_1.spice]
    if {![file exists $netlist]} {
        error "no $netlist; make lib extracts it"
    }
    set ramp [expr {0.1224745e-9 / 0.6}]
    set load 6.519202e-15
    write_file $folder/deck.sp [join [list \
        "* uxret_hv__inv_1, one cycle" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 25" \
        ".include $netlist" \
        "x1 a 0 0 vdd vdd y uxret_hv__inv_1" \
        "vdd vdd 0 3.3" \
        "va a 0 pwl(0 0 1n 0 [expr {1e-9 + $ramp}] 3.3 21n 3.3 [expr {21e-9 + $ramp}] 0)" \
        "cload y 0 $load" \
        ".control" \
        "op" \
        "let idle = i(vdd)" \
        "echo \"leakage \$&idle\"" \
        "tran 0.5p 41n 0 1p" \
        "meas tran supply integ i(vdd) from=0.5n to=41n" \
        "meas tran input integ i(va) from=0.5n to=21n" \
        "echo \"cycle \$&supply \$&input\"" \
        "quit" \
        ".endc" \
        ".end"] \n]\n
    set output [exec sh -c {cd "$1" && exec ngspice -b deck.sp} sh $folder 2>@1]
    regexp -line {^leakage (\S+)} $output -> idle
    regexp -line {^cycle (\S+) (\S+)} $output -> supply input
    set leakage [expr {-$idle * 3.3}]
    set energy [expr {-$supply * 3.3 - $load * 3.3 * 3.3 - $leakage * 40.5e-9}]
    set capacitance [expr {-$input / 3.3}]

    set text [read_file [file join $root lib uxret_hv__tt_025C_3v30.lib]]
    set cell [string range $text [string first {cell ("uxret_hv__inv_1")} $text] end]
    set table [expr {[lindex [liberty_row $cell rise_power 3] 3] + [lindex [liberty_row $cell fall_power 3] 3]}]
    regexp {rise_capacitance : ([0-9.e+-]+);} $cell -> rise
    regexp {value : ([0-9.e+-]+);\s*when : "!A";} $cell -> idle_power
    list [expr {abs($energy * 1e12 / $table - 1) < 0.03}] [expr {abs($capacitance * 1e12 / $rise - 1) < 0.02}] \
        [expr {abs($leakage * 1e9 / $idle_power - 1) < 0.01}]
} -cleanup {
    removeDirectory second
} -result {1 1 1}

test char-input-state {a side state with its switching pin takes the cell's input order} -body {
    set maj3 [dict create inputs {A B C}]
    char::state_key [char::input_state $maj3 {A 1 C 0} B 1]
} -result 110

# B of maj3_1 rises the output in the slower side state A high, C low, so
# its rising window holds the state 110; a leakage of 1 mA there takes
# 3.3 mW over the 9.5 ns window, 31.35 pJ, from the rise energy
test char-leakage-window {the rise energy loses the leakage of the state after the edge} -body {
    set maj3 [dict replace $inv name uxret_hv__maj3_1 inputs {A B C} outputs Y functions {Y (A&B)|(C&(A|B))}]
    dict set maj3 arcs [char::arcs [dict get $maj3 functions] {A B C}]
    dict set maj3 states [char::assignments {A B C}]
    set arc [lindex [dict get $maj3 arcs] 1]
    set text [made_up_output $maj3]
    set quiet [dict get [char::arc_tables [char::read_run $text $maj3] $maj3 $arc] rise_power]
    set leaky [string map {"uxret leakage 110 -1e-11" "uxret leakage 110 -1e-3"} $text]
    set loud [dict get [char::arc_tables [char::read_run $leaky $maj3] $maj3 $arc] rise_power]
    list [dict get $arc pin] [format %.2f [expr {[lindex $quiet 0] - [lindex $loud 0]}]]
} -result {B 31.35}

cleanupTests
