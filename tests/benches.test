package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches write_margin margin.tcl]

# ngspice's echo lines for a copy written and one that was not
proc output {lines} {
    join [concat {"Circuit: DICE latch write margin" "Reference value : 1e-12"} $lines] \n
}

set written {
    "copy 0.42 0 3.300 0.000" "copy 0.42 1 0.000 3.300" "held 0.42 0.9"
    "copy 1.2 0 3.300 3.300" "copy 1.2 1 0.000 0.000" "held 1.2 2.1"
}

test margin-read {echo lines become copies and held values} -body {
    margin::read [output $written]
} -result {copies {0.42 {0 {3.300 0.000} 1 {0.000 3.300}} 1.2 {0 {3.300 3.300} 1 {0.000 0.000}}} held {0.42 0.9 1.2 2.1}}

test margin-judge {the first failing width by transient and by the held fight} -body {
    lrange [margin::judge [margin::read [output $written]] 3.3 {0.42 1.2}] 1 end
} -result {1.2 1.2}

# least failing width whatever the order of the widths
foreach {case widths} {ascending {0.42 1.0 1.2} descending {1.2 1.0 0.42}} {
    test margin-least-$case "the least failing width is found with widths $case" -body {
        set result [margin::read [output {
            "copy 0.42 0 3.3 0.0" "copy 0.42 1 0.0 3.3" "held 0.42 0.9"
            "copy 1.0 0 3.3 3.3" "copy 1.0 1 0.0 0.0" "held 1.0 1.7"
            "copy 1.2 0 3.3 3.3" "copy 1.2 1 0.0 0.0" "held 1.2 2.1"
        }]]
        lrange [margin::judge $result 3.3 $widths] 1 end
    } -result {1.0 1.0}
}

# half the supply decides, a millivolt either side
foreach {case after expected} {above 1.651 1 below 1.649 0} {
    test margin-threshold-$case "an X1 of $after V after writing 1 counts as written $expected" -body {
        set result [margin::read [output [list "copy 1.0 1 0.0 $after" "copy 1.0 0 3.3 0.0" "held 1.0 0.9"]]]
        lindex [margin::judge $result 3.3 1.0] 0 1 4
    } -result $expected
}

foreach {case held expected} {above 1.651 1.0 at 1.65 {}} {
    test margin-held-$case "a held X1 of $held V marks the width unwritable: [expr {$expected ne ""}]" -body {
        set result [margin::read [output [list "copy 1.0 1 0.0 3.3" "copy 1.0 0 3.3 0.0" "held 1.0 $held"]]]
        lindex [margin::judge $result 3.3 1.0] 2
    } -result $expected
}

test margin-not-opposite {a copy that starts in its target state is an error} -body {
    margin::judge [margin::read [output {"copy 1.0 1 3.3 3.3" "copy 1.0 0 3.3 0.0" "held 1.0 0.9"}]] 3.3 1.0
} -returnCodes error -result {PMOS W 1.0, data 1 started at 3.3 V, not in the opposite state}

test margin-missing-copy {a width with no copy in the output is an error} -body {
    margin::judge [margin::read [output {"copy 1.0 1 0.0 3.3" "held 1.0 0.9"}]] 3.3 1.0
} -returnCodes error -result {no result for PMOS W 1.0, data 0 in ngspice's output}

test margin-missing-held {a width with no held fight is an error} -body {
    margin::judge [margin::read [output {"copy 1.0 1 0.0 3.3" "copy 1.0 0 3.3 0.0"}]] 3.3 1.0
} -returnCodes error -result {no held X1 for PMOS W 1.0 in ngspice's output}

test margin-empty {an empty output is an error} -body {
    margin::judge [margin::read ""] 3.3 1.0
} -returnCodes error -result {no result for PMOS W 1.0, data 0 in ngspice's output}

test margin-garbled {a cut echo line is an error} -body {
    margin::read [output {"copy 1.0 1 0.0"}]
} -returnCodes error -result {garbled line in ngspice's output: copy 1.0 1 0.0}

test margin-garbled-value {a non-number is an error} -body {
    margin::read [output {"held 1.0 nan(0x1)"}]
} -returnCodes error -result {garbled line in ngspice's output: held 1.0 nan(0x1)}

test margin-usage {a library that does not exist is refused} -body {
    exec tclsh [file join $root benches write_margin margin.tcl] nokit tt
} -returnCodes error -match glob -result {usage: *}

cleanupTests
