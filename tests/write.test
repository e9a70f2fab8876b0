package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches write write.tcl]
cd $root

set cases [file join $root tests cases write]
set latch_text [bench::read_text [file join $cases latch_tt.lib] "the test Liberty"]

# the two tables of three_axis.lib, ordered and swapped
proc three_axis {} {
    global cases
    set source [file join $cases three_axis.lib]
    set body [lindex [char::groups [char::parse_liberty [bench::read_text $source table] $source] library] 0 3]
    set templates [write::templates $body $source]
    set timing [lindex [char::groups [lindex [char::groups [lindex [char::groups $body cell] 0 3] pin D] 0 3] timing] 0 3]
    list [write::constraint $timing rise_constraint ordered $templates $source] \
        [write::constraint $timing fall_constraint swapped $templates $source]
}

proc point {related constrained load} {
    dict create related_pin_transition $related constrained_pin_transition $constrained \
        related_out_total_output_net_capacitance $load
}

proc rounded {result} {
    lassign $result value notes
    list [format %.6f $value] $notes
}

# an ngspice output of the bench's lines, closed unless asked otherwise
proc output {lines {done 1}} {
    set text [join [concat {"Circuit: * DICE latch write bench"} $lines] \n]
    if {$done} {
        append text "\nwrite done\nngspice-45 done\n"
    }
    return $text
}

# the steps of a search that lands up to a shift of -20 ps
set search {
    "write step 1 nominal 0 0 0" "write step 1 end -2000 1 0"
    "write step 1 search -1000 1 0" "write step 1 search -500 1 0" "write step 1 search -250 1 0"
    "write step 1 search -125 1 0" "write step 1 search -62.5 1 0" "write step 1 search -31.25 1 0"
    "write step 1 search -15.625 0 0" "write step 1 search -23.4375 1 0" "write step 1 search -19.53125 0 0"
    "write step 1 search -21.4844 1 0" "write step 1 search -20.5078 1 0"
    "write search 1 -20.5078 -19.53125 11"
}

test write-interpolate {a point between the points of a 3-axis table, by hand 1.4} -body {
    lassign [three_axis] ordered swapped
    rounded [write::lookup $ordered [point 0.2 0.3 0.02]]
} -result {1.400000 {}}

test write-swapped {the same table with its axes in another order in its template gives the same value} -body {
    lassign [three_axis] ordered swapped
    list [dict get $swapped variables] [rounded [write::lookup $swapped [point 0.2 0.3 0.02]]]
} -result {{related_out_total_output_net_capacitance constrained_pin_transition related_pin_transition} {1.400000 {}}}

test write-grid {a table point gives its own value} -body {
    lassign [three_axis] ordered swapped
    list [rounded [write::lookup $ordered [point 0.3 0.2 0.05]]] [rounded [write::lookup $swapped [point 0.3 0.2 0.05]]]
} -result {{3.300000 {}} {3.300000 {}}}

# each axis just outside each end, held at the end point and said
foreach {case related constrained load value axis x end} {
    related-below 0.099 0.3 0.02 0.700000 related_pin_transition 0.099 below
    related-above 0.301 0.3 0.02 2.100000 related_pin_transition 0.301 above
    constrained-below 0.2 0.199 0.02 1.000000 constrained_pin_transition 0.199 below
    constrained-above 0.2 0.601 0.02 2.600000 constrained_pin_transition 0.601 above
    load-below 0.2 0.3 0.0099 0.800000 related_out_total_output_net_capacitance 0.0099 below
    load-above 0.2 0.3 0.0501 3.200000 related_out_total_output_net_capacitance 0.0501 above
} {
    test write-clamp-$case "a $axis just $end the table is held at its end and said" -body {
        lassign [three_axis] ordered swapped
        lassign [write::lookup $ordered [point $related $constrained $load]] found notes
        lassign [write::lookup $swapped [point $related $constrained $load]] other
        list [format %.6f $found] [format %.6f $other] [llength $notes] [string match "ordered: $axis $x lies $end the table's *, so the end point is taken" [lindex $notes 0]]
    } -result [list $value $value 1 1]
}

test write-unset-axis {a table indexed by a variable that the bench does not set is an error} -body {
    lassign [three_axis] ordered swapped
    write::lookup $ordered {related_pin_transition 0.2 constrained_pin_transition 0.3}
} -returnCodes error -result {ordered is indexed by related_out_total_output_net_capacitance, which the bench does not set}

test write-latch {the latch's tables and loads from the test Liberty} -body {
    set latch [write::latch $latch_text made]
    list [dict get $latch loads] [dict get $latch greatest_slew] [dict get $latch tables setup_falling rise variables] \
        [dict get $latch pulse variables] [dict get $latch nominal]
} -result {{Q 0.05 Q_N 0.05} 1.5 {related_pin_transition constrained_pin_transition related_out_total_output_net_capacitance} {related_pin_transition related_out_total_output_net_capacitance} {vdd 3.3 temp 25}}

# A write of 1 takes setup of D rising and hold of D falling back. At
# GATE slews 0.2 ns and D slews 0.2 ns the tables give 0.07 and 0.27 ns
# of setup at 0.0005 and 0.05 pF, so 0.27 ns at the greatest load, and
# a hold of D falling of 0.06 ns. The pulse width at 0.2 ns is 0.4 ns.
test write-constraints {the setup, hold and pulse width of a write of 1 at table points} -body {
    set latch [write::latch $latch_text made]
    lassign [write::constraints $latch 1 0.2e-9 0.2e-9 0.2e-9 0.2e-9] figures notes
    list [lmap {name value} $figures {format "%s %.3f" $name [expr {$value * 1e9}]}] $notes
} -result {{{setup 0.270} {hold 0.060} {pulse 0.400}} {}}

test write-constraints-zero {the same at 0.2 ns takes D falling for the setup of a write of 0 and D rising for its hold} -body {
    set latch [write::latch $latch_text made]
    lassign [write::constraints $latch 0 0.2e-9 0.2e-9 0.2e-9 0.2e-9] figures notes
    lmap {name value} $figures {format "%s %.3f" $name [expr {$value * 1e9}]}
} -result {{setup 0.210} {hold 0.050} {pulse 0.400}}

test write-missing-liberty {a Liberty file that is not there is an error} -body {
    bench::read_text [file join $cases nokit.lib] "the Liberty"
} -returnCodes error -match glob -result {*/tests/cases/write/nokit.lib: cannot read the Liberty}

test write-missing-liberty-command {the bench exits with a message when its Liberty is not there} -body {
    exec tclsh [file join $root benches write write.tcl] --corner tt_025C_3v30 --liberty [file join $cases nokit.lib]
} -returnCodes error -match glob -result {benches/write/write.tcl: */tests/cases/write/nokit.lib: cannot read the Liberty}

test write-no-setup {a Liberty without the latch's setup table is an error} -body {
    write::latch [bench::read_text [file join $cases no_setup.lib] "the Liberty"] made
} -returnCodes error -result {made: pin D of uxret_hv__dicelatch_1 has 0 setup_falling groups related to GATE, where one is needed}

test write-no-cell {a Liberty without the latch is an error} -body {
    write::latch [string map {uxret_hv__dicelatch_1 uxret_hv__inv_1} $latch_text] made
} -returnCodes error -result {made: no cell uxret_hv__dicelatch_1}

test write-no-load {a latch output without max_capacitance is an error} -body {
    write::latch [regsub {max_capacitance : 0.05;} $latch_text ""] made
} -returnCodes error -result {made: pin Q of uxret_hv__dicelatch_1 has no max_capacitance}

test write-cut {a Liberty cut off inside the latch is an error} -body {
    write::latch [string range $latch_text 0 [expr {[string last {function : "IQ_N";} $latch_text] + 18}]] made
} -returnCodes error -result {made: a group is not closed, so the text is cut off}

test write-short-table {a table with a value too few is an error} -body {
    write::latch [string map {{"0.15, 0.38", "0.17, 0.4", "0.25, 0.45"} {"0.15, 0.38", "0.17, 0.4", "0.25"}} $latch_text] made
} -returnCodes error -result {made: min_pulse_width rise_constraint of pin GATE has 5 values for its 3 by 2 index points}

test write-unknown-template {a table that names no template of the library is an error} -body {
    write::latch [string map {{rise_constraint ("pulse_template")} {rise_constraint ("nokit")}} $latch_text] made
} -returnCodes error -result {made: min_pulse_width rise_constraint of pin GATE names the template nokit, which the library does not define}

test write-thresholds {a Liberty whose slews are taken at other thresholds is an error} -body {
    write::latch [string map {"slew_lower_threshold_pct_fall : 20;" "slew_lower_threshold_pct_fall : 10;"} $latch_text] made
} -returnCodes error -result {made: slew_lower_threshold_pct_fall is 10 where the bench measures at 20.0}

test write-time-unit {a Liberty in ps is an error} -body {
    write::latch [string map {{time_unit : "1ns";} {time_unit : "1ps";}} $latch_text] made
} -returnCodes error -result {made: time_unit is not 1ns}

test write-corner {a Liberty of another temperature than the corner's is an error} -body {
    write::check_corner [write::latch $latch_text made] [write::conditions ff_n40C_3v30] made
} -returnCodes error -result {made: the library's nominal temperature is 25, where the corner's is -40}

test write-conditions {process, temperature and supply of two corners of the characteriser's table} -body {
    list [write::conditions ff_n40C_3v30] [write::conditions sf_025C_3v30]
} -result {{process ff temp -40 vdd 3.3} {process sf temp 25 vdd 3.3}}

test write-conditions-wrong {a corner that the characteriser's table does not hold is an error} -body {
    write::conditions nokit_025C_3v30
} -returnCodes error -match glob -result {unknown corner nokit_025C_3v30; the corners are *}

test write-signoff-environment {signoff's environment without its header is an error} -body {
    write::options {} {SIGNOFF_CORNER tt_025C_3v30 SIGNOFF_PROCESS tt SIGNOFF_VDD 3.3 SIGNOFF_TEMP 25} $root
} -returnCodes error -result {signoff set SIGNOFF_CORNER but not SIGNOFF_HEADER}

test write-usage {an unknown argument gives the usage} -body {
    exec tclsh [file join $root benches write write.tcl] --nokit
} -returnCodes error -result {usage: tclsh benches/write/write.tcl [--corner CORNER] [--liberty PATH]}

test write-read {the bench's lines by kind and label} -body {
    set found [write::read_output [output {"write edge 1 nominal gate_fall 0.034" "write delay 1 612.5" "write step 1 nominal 0 1 0"}]]
    list [write::figure $found edge {1 nominal gate_fall}] [write::figure $found delay 1] [write::steps $found 1]
} -result {0.034 612.5 {{nominal 0 1 0}}}

test write-missing-figure {a figure whose measure failed is an error when it is asked for} -body {
    set found [write::read_output [output {"write edge 1 nominal gate_fall 0.034" "write delay 1 "}]]
    write::figure $found delay 1
} -returnCodes error -result {ngspice line 3: a measure failed, so the delay line of 1 holds 0 of 1 figures}

test write-absent-figure {a figure with no line at all is an error} -body {
    write::figure [write::read_output [output {"write edge 1 nominal gate_fall 0.034"}]] edge {1 nominal gate_rise}
} -returnCodes error -result {no edge line for 1 nominal gate_rise in ngspice's output}

test write-truncated {an output that ends before its done line is an error} -body {
    write::read_output [output {"write edge 1 nominal gate_fall 0.034" "write delay 1 612.5"} 0]
} -returnCodes error -result {the ngspice output ends before 'write done', so the run was cut short}

test write-garbled {a figure that is not a number is an error} -body {
    write::read_output [output {"write edge 1 nominal gate_fall nan"}]
} -returnCodes error -result {ngspice line 2: nan is not a number: write edge 1 nominal gate_fall nan}

test write-stopped-short {a transient that stopped short of its end is an error} -body {
    write::check_state [write::read_output [output {"write state 1 nominal 0 3.3 3.3 0 -34250"}]] {1 nominal} 3.3 0
} -returnCodes error -result {the transient of 1 nominal stopped 34250.0 ps short of its end}

test write-start-state {a write that starts from the written state is an error} -body {
    write::check_state [write::read_output [output {"write state 1 nominal 3.3 0 3.3 0 0"}]] {1 nominal} 3.3 0
} -returnCodes error -result {the latch holds Q at 3.3 V and Q_N at 0 V before the write of 1 nominal, not the opposite state}

test write-margin {the margin is the greatest shift of the search that landed} -body {
    format %.4f [expr {[write::margin [write::read_output [output $search]] 1] * 1e12}]
} -result -20.5078

test write-margin-positive {a nominal write that lands searches later data edges} -body {
    set found [write::read_output [output {
        "write step 0 nominal 0 1 0" "write step 0 end 400 0 0" "write step 0 search 200 1 0"
        "write step 0 search 300 0 0" "write step 0 search 250 1 0" "write search 0 250 300 3"
    }]]
    format %.4f [expr {[write::margin $found 0] * 1e12}]
} -result 250.0000

test write-out-of-steps {a search that ran out of steps is an error} -body {
    write::margin [write::read_output [output [concat [lrange $search 0 end-1] {"write limit 1 24"}]]] 1
} -returnCodes error -result {the search of the write of 1 ran out of its 24 steps before its bracket closed}

test write-bracket-open {a bracket whose earliest end fails like the nominal write gives no margin} -body {
    write::margin [write::read_output [output {"write step 1 nominal 0 0 0" "write step 1 end -2000 0 0"}]] 1
} -result {}

test write-bracket-landed {a bracket whose end lands like the nominal write is an error} -body {
    write::margin [write::read_output [output {"write step 0 nominal 0 1 0" "write step 0 end 400 1 0"}]] 0
} -returnCodes error -result {the bracket of the write of 0 does not close: the nominal write and the end at 400 ps both land}

test write-bracket-unshown {a search whose landing end no step showed is an error} -body {
    write::margin [write::read_output [output [lreplace $search end end "write search 1 -20.6 -19.53125 11"]]] 1
} -returnCodes error -result {the search of the write of 1 ended with -20.6 ps as its landing end, which no step of it shows}

test write-bracket-stopped {a step whose transient stopped short is an error} -body {
    write::margin [write::read_output [output [lreplace $search 3 3 "write step 1 search -500 1 -812"]]] 1
} -returnCodes error -result {the search transient of the write of 1 at a shift of -500 ps stopped short of its end}

# the least margin whatever the order of the data values
foreach {case margins} {first {1 -5e-12 0 3e-12} second {0 3e-12 1 -5e-12}} {
    test write-least-$case "the lesser margin is picked with it $case" -body {
        write::least $margins
    } -result {1 -5e-12}
}

test write-least-equal {of equal margins the first is kept} -body {
    write::least {1 2e-12 0 2e-12}
} -result {1 2e-12}

test write-deck-bounded {the search of the write deck is a loop limited by its count of steps} -body {
    set wave [write::waveform 0 1e-10 [write::targets write 30e-9 {pulse 3e-10 setup 2e-10 hold 5e-11}] \
        {gate_rise 0 gate_fall 0 data_new 0 data_return 0 data_n_new 0 data_n_return 0}]
    set options [dict create corner tt_025C_3v30 conditions {process tt temp 25 vdd 3.3} models {} \
        driver [file join $cases inverter.spice] latch [file join $cases latch.spice]]
    set deck [write::write_deck $options {Q 0.05 Q_N 0.05} [dict create 1 $wave] 1]
    list [regexp -all {\nwhile count lt 24\n} $deck] [regexp -all {\nwhile time\[length\(time\) - 1\] lt [^\n]* & tries lt 3\n} $deck] \
        [regexp {\nxlatch d d_n gate q q_n 0 0 vpwr vpwr uxret_hv__dicelatch_1\n} $deck]
} -result {1 3 1}

# By hand: at 0.3 ns and the D capacitance of 4 fF the driver's point
# lies 0.19463 of the way along the slews and 0.04142 along the loads, so
# its cell_rise is 0.067629 ns and its rise_transition 0.117386 ns. The
# latch's D to Q cell_rise at 0.117386 ns and 0.05 pF is
# 0.6 + 0.3 x 0.072071 = 0.621621 ns, and the sum 0.689250 ns.
test write-liberty-delay {static timing's delay through the driver and the latch, by hand} -body {
    lassign [write::liberty_delay [write::latch $latch_text made] 0.3e-9] delay notes
    list [format %.4f [expr {$delay * 1e9}]] $notes
} -result {0.6893 {}}

test write-no-driver {a Liberty without the driver cell is an error} -body {
    regsub {cell \("uxret_hv__inv_1"\)} $latch_text {cell ("uxret_hv__inv_2")} text
    write::latch $text made
} -returnCodes error -result {made: no cell uxret_hv__inv_1}

test write-room {the shortest room between two edges of one driver input} -body {
    set wave [write::waveform 0 1e-10 [write::targets write 30e-9 {pulse 3e-10 setup 2e-10 hold 5e-11}] \
        {gate_rise 1e-11 gate_fall 4e-11 data_new 0 data_return 0 data_n_new 0 data_n_return 0}]
    format %.1f [expr {[write::room $wave] * 1e12}]
} -result 250.0

cleanupTests
