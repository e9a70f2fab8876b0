package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests clears its counts after the summary, so keep the highest seen
set totals {Total 0 Skipped 0}
trace add variable ::tcltest::numTests write [list apply {{name index op} {
    global totals
    upvar 1 $name counts
    if {[dict exists $totals $index] && $counts($index) > [dict get $totals $index]} {
        dict set totals $index $counts($index)
    }
}}]

set failed [runAllTests]

# a test that could not run fails the suite
if {[dict get $totals Skipped] > 0} {
    puts "all.tcl: [dict get $totals Skipped] tests were skipped, which fails the suite"
    set failed 1
}
if {[dict get $totals Total] == 0} {
    puts "all.tcl: no test ran"
    set failed 1
}
exit $failed
