package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches kit_stress stress.tcl]
cd $root

set netlist [makeFile {* made up
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
.ends sky130_fd_sc_hd__inv_1
} kit_stress_inv_1.spice]
set cell [char::describe kitref inv_1 tt_025C_1v80 $netlist]
dict set cell slews {0.1 1.5}
dict set cell loads {0.01 0.2}
set devices {{x0 sky130_fd_pr__nfet_01v8} {x1 sky130_fd_pr__pfet_01v8_hvt}}
set stress {
    sky130_fd_pr__nfet_01v8 {sa 0.265 sb 0.265 sd 0.28}
    sky130_fd_pr__pfet_01v8_hvt {sa 0.265 sb 0.265 sd 0.28}
}

# ngspice's lines for the made-up cell, the falling output 1 ns per slew
proc output {{device_lines {"device x0 0 0 0" "device x1 0 0 0"}}} {
    global cell
    set lines {"uxret leakage 0 -1e-11" "uxret leakage 1 -1e-11"}
    foreach slew [dict get $cell slews] {
        foreach load [dict get $cell loads] {
            lappend lines "uxret arc A Y 0 $slew $load ${slew}e-9 2e-10 5e-11 6e-11\
                -2e-14 -1e-15 -3e-15 3e-15 0 1.8 1e-08 2e-08"
        }
    }
    return [join [concat $lines $device_lines {"uxret done"}] \n]\n
}

# a cell group whose cell_rise table has the given values
proc liberty {{values {"1, 2", "3, 4"}}} {
    set tables {}
    foreach arc {cell_rise cell_fall rise_transition fall_transition} {
        set rows [expr {$arc eq "cell_rise" ? $values : {"1, 2", "3, 4"}}]
        append tables "$arc (\"t\") \{ index_1(\"0.1, 1.5\"); index_2(\"0.01, 0.2\"); values($rows); \}\n"
    }
    return "library (kit) \{\ncell (\"sky130_fd_sc_hd__inv_1\") \{\npin (\"Y\") \{\
        timing () \{\nrelated_pin : \"A\";\n$tables\}\n\}\n\}\n\}\n"
}

test kit-stress-error-above {a figure above the kit's gives a positive error} -body {
    stress::error_percent 1.25 1.0
} -result 25.0

test kit-stress-error-below {the same values the other way round give a negative error} -body {
    stress::error_percent 1.0 1.25
} -result -20.0

test kit-stress-error-zero {no error against a zero reference} -body {
    stress::error_percent 1.0 0
} -returnCodes error -result {no percent error of 1.0 against 0}

test kit-stress-median {the median of an even count is the mean of the middle two} -body {
    list [stress::median {3 -1 2 10}] [stress::median {5 1 3}]
} -result {2.5 3}

test kit-stress-read {a run's tables at one point, and the stress each device took} -body {
    set tables [stress::measures [output] $cell $devices {}]
    list [stress::figure $cell $tables cell_fall 1.5 0.01] [stress::figure $cell $tables fall_transition 1.5 0.2]
} -result {1.5 0.05}

test kit-stress-empty {an empty ngspice output is an error} -body {
    stress::measures "" $cell $devices {}
} -returnCodes error -result {the ngspice output ends before 'uxret done', so the run was cut short}

test kit-stress-garbled {an arc line cut short is an error} -body {
    stress::measures [string map {" 1e-08 2e-08" ""} [output]] $cell $devices {}
} -returnCodes error -match glob -result {ngspice line 3: a measure did not trigger, so the arc line holds 10 of 12 values: *}

test kit-stress-garbled-device {a device line that is not numbers is an error} -body {
    stress::measures [output {"device x0 0 nan 0" "device x1 0 0 0"}] $cell $devices {}
} -returnCodes error -result {garbled device line in ngspice's output: device x0 0 nan 0}

test kit-stress-missing-device {a device without its line is an error} -body {
    stress::measures [output {"device x0 0 0 0"}] $cell $devices {}
} -returnCodes error -result {no device line for x1 in ngspice's output}

test kit-stress-not-taken {a device that did not take its stress is an error} -body {
    stress::measures [output] $cell $devices $stress
} -returnCodes error -result {device x0 took sa = 0 m, not 2.65e-7 m}

test kit-stress-netlist {each device gets its model's stress} -body {
    lassign [stress::stressed_netlist [bench::read_text $netlist netlist] sky130_fd_sc_hd__inv_1 $stress made] text found
    list [regexp -all {l=0.15 sa=0.265 sb=0.265 sd=0.28\n} $text] $found
} -result [list 2 $devices]

test kit-stress-cdl {sa, sb and sd of each model from the kit's CDL, continuation lines joined} -body {
    stress::cdl_stress {.SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.3
+ sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hd__inv_1} sky130_fd_sc_hd__inv_1 made
} -returnCodes error -result {made: device MMIP1 of sky130_fd_sc_hd__inv_1 has no number for sb}

test kit-stress-liberty {a table's value at a grid point} -body {
    set tables [stress::tables [stress::cell_group [liberty] sky130_fd_sc_hd__inv_1 made] Y A made]
    stress::entry [dict get $tables cell_rise] 1.5 0.01 made
} -result 3

test kit-stress-off-grid {a point between the table's index points is an error} -body {
    set tables [stress::tables [stress::cell_group [liberty] sky130_fd_sc_hd__inv_1 made] Y A made]
    stress::entry [dict get $tables cell_rise] 1.0 0.01 made
} -returnCodes error -result {made: input slew 1.0 is no index point of the table (0.1, 1.5)}

test kit-stress-liberty-row {a table with a row cut short is an error} -body {
    stress::tables [stress::cell_group [liberty {"1, 2", "3"}] sky130_fd_sc_hd__inv_1 made] Y A made
} -returnCodes error -result {made: sky130_fd_sc_hd__inv_1: a cell_rise table has a row of 1 values for 2 loads}

test kit-stress-liberty-cut {a Liberty cut off inside the cell is an error} -body {
    stress::cell_group [string range [liberty] 0 end-8] sky130_fd_sc_hd__inv_1 made
} -returnCodes error -result {made: the cell sky130_fd_sc_hd__inv_1 is not closed, so the text is cut off}

test kit-stress-liberty-arc {a timing group without one of the four tables is an error} -body {
    set text [regsub {fall_transition [^\n]*\n} [liberty] ""]
    stress::tables [stress::cell_group $text sky130_fd_sc_hd__inv_1 made] Y A made
} -returnCodes error -result {made: sky130_fd_sc_hd__inv_1 has no fall_transition table from A to Y}

test kit-stress-sizes {W and L of each model, and a device without L is an error} -body {
    set sizes [stress::sizes [bench::read_text $netlist netlist] sky130_fd_sc_hd__inv_1 made]
    list $sizes [catch {stress::sizes [string map {" l=0.15\n.ends" "\n.ends"} [bench::read_text $netlist netlist]] sky130_fd_sc_hd__inv_1 made} message] $message
} -result {{sky130_fd_pr__nfet_01v8 {0.65 0.15} sky130_fd_pr__pfet_01v8_hvt {1 0.15}} 1 {made: device X1 has no number for l}}

set sizes {sky130_fd_pr__nfet_01v8 {0.65 0.15} sky130_fd_pr__pfet_01v8_hvt {1 0.15}}

test kit-stress-current-deck {the on-current deck gives each device with and without its stress} -body {
    set text [stress::current_deck tt_025C_1v80 $sizes $stress]
    list [regexp -all {sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28\n} $text] \
        [regexp -all {x1 d1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=} $text] \
        [regexp -all {x2 d2 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n} $text]
} -result {1 1 1}

proc currents {lines} {
    join [concat $lines {"uxret done"}] \n
}

set measured {
    "current sky130_fd_pr__nfet_01v8 without 4e-4" "current sky130_fd_pr__nfet_01v8 with 3.6e-4"
    "current sky130_fd_pr__pfet_01v8_hvt without 2e-4" "current sky130_fd_pr__pfet_01v8_hvt with 2.5e-4"
}

test kit-stress-ratios {each model's current with stress over without} -body {
    set ratios [stress::current_ratios [currents $measured] $sizes]
    lmap {model ratio} $ratios {format %.3f $ratio}
} -result {0.900 1.250}

test kit-stress-ratios-missing {a model without its stressed current is an error} -body {
    stress::current_ratios [currents [lrange $measured 0 2]] $sizes
} -returnCodes error -result {no current of sky130_fd_pr__pfet_01v8_hvt with stress in ngspice's output}

test kit-stress-ratios-garbled {a current that is not a positive number is an error} -body {
    stress::current_ratios [currents [lreplace $measured 0 0 "current sky130_fd_pr__nfet_01v8 without nan"]] $sizes
} -returnCodes error -result {garbled current line in ngspice's output: current sky130_fd_pr__nfet_01v8 without nan}

test kit-stress-ratios-cut {an output cut short is an error} -body {
    stress::current_ratios [join $measured \n] $sizes
} -returnCodes error -result {the ngspice output ends before 'uxret done', so the run was cut short}

# The p device's current rises by 25 % and the n device's falls by 10 %,
# so the rise is estimated 20 % faster and the fall 11.1 % slower.
test kit-stress-estimate {the rise follows the p device and the fall the n device} -body {
    set ratios [stress::current_ratios [currents $measured] $sizes]
    list [format %.1f [stress::estimate $ratios rise]] [format %.1f [stress::estimate $ratios fall]]
} -result {-20.0 11.1}

test kit-stress-estimate-swapped {with the currents the other way round, the estimates swap sign} -body {
    set swapped [string map {without with with without} $measured]
    set ratios [stress::current_ratios [currents $swapped] $sizes]
    list [format %.1f [stress::estimate $ratios rise]] [format %.1f [stress::estimate $ratios fall]]
} -result {25.0 -10.0}

test kit-stress-agrees {an effect agrees from half its estimate to all of it, in the same sense} -body {
    lmap effect {-9.9 -10.0 -15.0 -20.0 -20.1 10.0} {stress::agrees $effect -20.0}
} -result {0 1 1 1 0 0}

test kit-stress-agrees-small {an estimate below 1 % cannot be compared} -body {
    stress::agrees 0.5 0.9
} -returnCodes error -result {the estimate of 0.90 % is too small to compare an effect with}

test kit-stress-usage {an argument is refused} -body {
    exec tclsh [file join $root benches kit_stress stress.tcl] nokit
} -returnCodes error -result {usage: tclsh benches/kit_stress/stress.tcl}

cleanupTests
