package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases latch]
foreach part {library function deck latch measure liberty} {
    source [file join $root char $part.tcl]
}
cd $root

# the latch with two points on each axis, so that every value can be named
proc small_latch {} {
    global cases
    set cell [char::describe uxret_hv dicelatch_1 tt_025C_3v30 $cases/uxret_hv__dicelatch_1.spice]
    dict set cell slews {0.01 1.5}
    dict set cell loads {0.0005 0.05}
    dict set cell constraint_slews {0.01 1.5}
    dict set cell constraint_loads {0.0005 0.05}
    dict set cell searches [char::latch_searches $cell]
    return $cell
}

# A made-up search result in seconds, distinct for each name: 0.1 ns for
# each step along the first axis, 0.2 ns along the second, 0.4 ns along
# the load, and 1 ps more where 1 is written.
proc made_up_search {name} {
    set indexes [lassign [split $name :] kind value]
    if {[llength $indexes] == 2} {
        lassign $indexes i k
        set j 0
    } else {
        lassign $indexes i j k
    }
    set base [dict get {setup 1e-10 hold 2e-11 pulse 3e-10} $kind]
    return [expr {$base + 1e-10 * $i + 2e-10 * $j + 4e-10 * $k + 1e-12 * $value}]
}

# what ngspice prints for the latch's deck, made up; searches and values
# may be replaced by name
proc made_up_output {cell {replaced {}}} {
    set vdd [dict get $cell vdd]
    set lines {}
    foreach state [dict get $cell states] {
        lappend lines "uxret leakage [char::state_key $state] -3e-11"
    }
    foreach arc [dict get $cell arcs] {
        foreach slew [dict get $cell slews] {
            foreach load [dict get $cell loads] {
                lappend lines "uxret arc [dict get $arc pin] [dict get $arc output] 0 $slew $load\
                    2e-10 1e-10 3e-10 1e-10 -3e-14 -3e-14 -3.3e-14 6.6e-14 $vdd 0 2e-09 4e-09"
            }
        }
    }
    foreach name {capacitance:D capacitance:D_N} {
        set value "-3.3e-15 3.3e-15"
        if {[dict exists $replaced $name]} {
            set value [dict get $replaced $name]
        }
        lappend lines "uxret value $name $value"
    }
    foreach name [dict get $cell searches] {
        set value [made_up_search $name]
        if {[dict exists $replaced $name]} {
            set value [dict get $replaced $name]
        }
        lappend lines "uxret search $name $value"
    }
    lappend lines "uxret done"
    return [join $lines \n]\n
}

proc group {text} {
    set cell [small_latch]
    char::latch_group $cell [char::read_run $text $cell] 39.072
}

# the values of one constraint table of a pin, as numbers
proc constraint {group pin type kind} {
    set tree [char::parse_liberty $group test]
    set cell [lindex [char::groups $tree cell] 0 3]
    foreach timing [char::groups [lindex [char::groups $cell pin $pin] 0 3] timing] {
        if {[char::attribute [lindex $timing 3] timing_type] eq $type} {
            set table [lindex [char::groups [lindex $timing 3] $kind] 0]
            set values {}
            foreach row [char::complex [lindex $table 3] values] {
                lappend values {*}[lmap value [split $row ,] {format %.4f $value}]
            }
            return $values
        }
    }
    error "no $type of $pin"
}

proc pin_attribute {group pin name} {
    set tree [char::parse_liberty $group test]
    set cell [lindex [char::groups $tree cell] 0 3]
    char::attribute [lindex [char::groups $cell pin $pin] 0 3] $name
}

test latch-describe {the latch has three inputs, two outputs, four arcs and six leakage states} -body {
    set cell [small_latch]
    list [dict get $cell inputs] [dict get $cell outputs] [llength [dict get $cell arcs]] \
        [lmap state [dict get $cell states] {char::when $state}] [llength [dict get $cell searches]]
} -result {{D D_N GATE} {Q Q_N} 4 {D&!D_N&GATE&Q !D&D_N&GATE&!Q D&!D_N&!GATE&Q D&!D_N&!GATE&!Q !D&D_N&!GATE&Q !D&D_N&!GATE&!Q} 40}

test latch-describe-port {a netlist port that is no pin of a latch is refused} -body {
    set netlist [makeFile ".subckt uxret_hv__dicelatch_1 D D_N GATE Q Q_N CLK VGND VNB VPB VPWR\n.ends\n" latch_port.spice]
    char::describe uxret_hv dicelatch_1 tt_025C_3v30 $netlist
} -cleanup {
    removeFile latch_port.spice
} -returnCodes error -match glob -result {*port CLK of uxret_hv__dicelatch_1 is no supply and no pin of a latch}

test latch-group {a clean run gives the latch, setup and hold of both data pins, the pulse width and four arcs} -body {
    set group [group [made_up_output [small_latch]]]
    list [regexp -all {latch \("IQ", "IQ_N"\)} $group] [regexp -all {timing_type : "setup_falling"} $group] \
        [regexp -all {timing_type : "hold_falling"} $group] [regexp -all {timing_type : "min_pulse_width"} $group] \
        [regexp -all {timing_type : "rising_edge"} $group] [regexp -all {timing_type : "combinational"} $group] \
        [regexp -all {related_output_pin : "Q_N"} $group] [regexp -all {when : } $group]
} -result {1 2 2 1 2 2 2 6}

# Liberty puts the load innermost: values run (GATE, data, load) =
# (0,0,0) (0,0,1) (0,1,0) (0,1,1) (1,0,0) and so on.
test latch-setup-order {each setup lands under its own GATE slew, data slew and load} -body {
    constraint [group [made_up_output [small_latch]]] D setup_falling rise_constraint
} -result {0.1010 0.5010 0.3010 0.7010 0.2010 0.6010 0.4010 0.8010}

# The made-up setups grow with the load. These swap them, so that each
# load keeps its own value whichever of the two is the larger.
test latch-setup-heavier-smaller {a setup that falls with the load stays under its own load} -body {
    lrange [constraint [group [made_up_output [small_latch] {setup:1:0:0:0 5e-10 setup:1:0:0:1 1e-10}]] \
        D setup_falling rise_constraint] 0 1
} -result {0.5000 0.1000}

test latch-setup-complement {the rising D_N writes 0, so it takes the setup of writing 0} -body {
    constraint [group [made_up_output [small_latch]]] D_N setup_falling rise_constraint
} -result {0.1000 0.5000 0.3000 0.7000 0.2000 0.6000 0.4000 0.8000}

test latch-hold-sense {a rising D after the enable falls disturbs a stored 0, so D's rise takes the hold of 0} -body {
    set group [group [made_up_output [small_latch]]]
    list [lindex [constraint $group D hold_falling rise_constraint] 0] \
        [lindex [constraint $group D hold_falling fall_constraint] 0] \
        [lindex [constraint $group D_N hold_falling rise_constraint] 0]
} -result {0.0200 0.0210 0.0210}

test latch-pulse-greater-first {the pulse width is the greater of the two written values when 1 needs more} -body {
    lindex [constraint [group [made_up_output [small_latch] {pulse:1:0:0 5e-10 pulse:0:0:0 4e-10}]] \
        GATE min_pulse_width rise_constraint] 0
} -result 0.5000

test latch-pulse-greater-second {the pulse width is the greater of the two written values when 0 needs more} -body {
    lindex [constraint [group [made_up_output [small_latch] {pulse:1:0:0 4e-10 pulse:0:0:0 5e-10}]] \
        GATE min_pulse_width rise_constraint] 0
} -result 0.5000

# The enabled charge is 3.3e-14 C rising and 6.6e-14 C falling over 3.3 V.
test latch-capacitance-enabled {D takes the enabled latch's charge where it is the greater} -body {
    set group [group [made_up_output [small_latch]]]
    list [pin_attribute $group D rise_capacitance] [pin_attribute $group D fall_capacitance]
} -result {0.01 0.02}

test latch-capacitance-holding {D takes the holding latch's charge where it is the greater} -body {
    set group [group [made_up_output [small_latch] {capacitance:D {-9.9e-14 9.9e-14}}]]
    list [pin_attribute $group D rise_capacitance] [pin_attribute $group D fall_capacitance]
} -result {0.03 0.03}

test latch-truncated {an ngspice output cut short fails} -body {
    set text [made_up_output [small_latch]]
    group [string range $text 0 [string first "uxret search hold:0:1:1:1" $text]-1]
} -returnCodes error -result {the ngspice output ends before 'uxret done', so the run was cut short}

test latch-missing-search {a search that printed nothing fails} -body {
    set text [made_up_output [small_latch]]
    regsub {uxret search setup:1:0:1:0 \S+\n} $text "" text
    group $text
} -returnCodes error -result {no result of the search setup:1:0:1:0}

test latch-missing-value {a missing charge of a data pin fails} -body {
    set text [made_up_output [small_latch]]
    regsub {uxret value capacitance:D_N [^\n]+\n} $text "" text
    group $text
} -returnCodes error -result {no value capacitance:D_N}

test latch-garbled-value {a charge that is no number fails} -body {
    group [made_up_output [small_latch] {capacitance:D {-3.3e-15 nan}}]
} -returnCodes error -match glob -result {ngspice line *: the value capacitance:D holds nan, not a number}

test latch-search-limit {a bisection that did not settle within its step count fails} -body {
    group [made_up_output [small_latch] {hold:1:1:0:1 limit}]
} -returnCodes error -match glob -result {ngspice line *: the search hold:1:1:0:1 reached its step limit before its bracket closed}

test latch-search-bracket {a bisection whose bracket holds no answer fails} -body {
    group [made_up_output [small_latch] {pulse:0:1:1 bracket}]
} -returnCodes error -match glob -result {ngspice line *: the search pulse:0:1:1 fails at the top of its bracket or holds at the bottom*}

test latch-unsettled {an output that is not at its rail at the end of an arc's window fails} -body {
    set text [made_up_output [small_latch]]
    regsub {(uxret arc GATE Q_N 0 1.5 0.05(?: \S+){8}) \S+} $text {\1 3.1} text
    group $text
} -returnCodes error -result {GATE to Q_N at slew 1.5 ns and load 0.05 pF: the output stands at 3.1 V at the end of its window, not settled}

# a table of three axes whose value is 4 i + 2 j + k at index points i, j, k
set cube [lindex [char::parse_liberty {rise_constraint ("constraint_template") {
    index_1("0.01, 1.5"); index_2("0.01, 1.5"); index_3("0.0005, 0.05");
    values("0, 1", "2, 3", "4, 5", "6, 7");
}} cube] 0]

test latch-table-point {a point a half, a quarter and a half along the axes gives 2 + 0.5 + 0.5} -body {
    list [char::table_point $cube {0.01 0.01 0.0005}] [char::table_point $cube {1.5 0.01 0.05}] \
        [format %.4f [char::table_point $cube {0.755 0.3825 0.02525}]]
} -result {0.0 5.0 3.0000}

test latch-table-point-outside {a point past an index fails} -body {
    char::table_point $cube {0.01 0.01 0.051}
} -returnCodes error -result {0.051 lies outside the table's index 0.0005 to 0.05}

test latch-table-point-short {a table with fewer values than points fails} -body {
    char::table_point [lindex [char::parse_liberty {t ("x") { index_1("1, 2"); index_2("1, 2"); values("0, 1", "2"); }} short] 0] {1 1}
} -returnCodes error -result {a t table holds 3 values for 4 points}

test latch-table-point-axes {a table with more axes than the point fails} -body {
    char::table_point $cube {0.01 0.01}
} -returnCodes error -result {a rise_constraint table has more than 2 indexes}

cleanupTests
