package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases area]
set lef [file join $cases cells.lef]
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.ref sky130_fd_sc_hd]
set kit_lef [list [file join $kit techlef sky130_fd_sc_hd__nom.tlef] [file join $kit lef sky130_fd_sc_hd.lef]]
set kit_liberty [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# The report reads only its AREA_ variables, so every one of them is
# cleared first and none leaks in from the caller's environment.
proc report {args} {
    global root
    set clear {}
    foreach name {LEF DEF ODB VERILOG TOP LIBERTY CELLS FLOW LESSON} {
        lappend clear -u AREA_$name
    }
    set settings {}
    foreach {name value} $args {
        lappend settings AREA_$name=$value
    }
    set status [catch {exec env {*}$clear {*}$settings \
        openroad -exit -no_init -no_splash [file join $root report area.tcl] 2>@1} output]
    list $status [string map [list $root/ ""] $output]
}

proc hand {args} {
    global lef cases
    report LEF $lef DEF [file join $cases hand.def] {*}$args
}

proc lines {output pattern} {
    lsearch -all -inline -regexp [split $output \n] $pattern
}

proc failure {output} {
    lindex [lines $output {^report/area.tcl: }] end
}

# figures

test area-hand {three instances give the hand sum of hand.def, with the core and utilization} -body {
    lassign [hand] status output
    list $status {*}[lines $output {^  (instances|taps|spacers|unplaced|core|utilization|cell area) }]
} -result [list 0 \
    {  instances      3} \
    {  taps           1} \
    {  spacers        0, left out of the sum} \
    {  unplaced       0} \
    {  core           9.200 x 5.440 um in 2 rows, 50.0480 um2} \
    {  utilization    65.00 %} \
    {  cell area      32.5312 um2}]

test area-spacer {fill cells are counted and left out, and the tap stays in} -body {
    lassign [report LEF $lef DEF [file join $cases spacer.def]] status output
    list $status {*}[lines $output {^  (instances|taps|spacers|cell area) }]
} -result [list 0 \
    {  instances      3} \
    {  taps           1} \
    {  spacers        2, left out of the sum} \
    {  cell area      32.5312 um2}]

test area-masters {each master has its count, size and areas} -body {
    lassign [hand] status output
    lines $output {^  case_}
} -result [list \
    {  case_flop                              1  7.360 x 2.720       20.0192      20.0192} \
    {  case_mux                               1  4.140 x 2.720       11.2608      11.2608} \
    {  case_tap                               1  0.460 x 2.720        1.2512       1.2512}]

# A database written from hand.def must give the same figures, and needs no LEF.
test area-database {a database gives the figures of its DEF} -setup {
    set folder [makeDirectory area_database]
    set database [file join $folder hand.odb]
    set script [makeFile "read_lef $lef\nread_def [file join $cases hand.def]\nwrite_db $database\n" \
        write.tcl $folder]
    exec openroad -exit -no_init -no_splash $script 2>@1
} -body {
    lassign [report ODB $database] status output
    list $status {*}[lines $output {^  (instances|taps|cell area) }]
} -cleanup {
    removeDirectory area_database
} -result [list 0 {  instances      3} {  taps           1} {  cell area      32.5312 um2}]

# the flow's figure, 0.0001 um2 either way

foreach {name flow status} {
    inside-above 32.53129 0
    inside-below 32.53111 0
    past-above 32.53131 1
    past-below 32.53109 1
} {
    test area-flow-$name "AREA_FLOW $flow against 32.5312 um2" -body {
        lassign [hand FLOW $flow] status output
        list $status [lindex [lines $output {(AREA_FLOW|report/area.tcl)}] end]
    } -match glob -result [list $status [expr {$status
        ? "report/area.tcl: tests/cases/area/hand.def: cell area 32.5312 um2 and AREA_FLOW $flow um2 are 0.00011* um2 apart, more than 0.0001 um2"
        : "flow: AREA_FLOW $flow um2 is within 0.0001 um2 of the cell area (0.00009* um2 apart)"}]]
}

test area-flow-garbled {an AREA_FLOW that is not a number fails} -body {
    lassign [hand FLOW 32.53l2] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: AREA_FLOW is not a number: '32.53l2'}}

# the lesson

test area-lesson-agrees {figures equal to the lesson's agree} -body {
    lassign [hand LESSON {cell_area 32.5312 instances 3 taps 1 core_width 9.2 core_height 5.44}] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {lesson: all 5 figures agree}}

test area-lesson-differs {a lesson figure unlike the design's prints both values} -body {
    lassign [hand LESSON {taps 2 cell_area 32.5311}] status output
    list $status {*}[lines $output {(agrees|differs)$|^lesson:}]
} -result [list 0 \
    {  taps                                                  1            2  differs} \
    {  cell area (LEF)                                 32.5312      32.5311  differs} \
    {lesson: 2 of 2 figures differ: taps, cell area (LEF)}]

# cells.lib gives case_mux 0.0008 um2 less than its LEF and has no case_tap
test area-netlist {a netlist sums its LEF and its Liberty, and a master the Liberty lacks stands on its LEF area} -body {
    lassign [report LEF $lef LIBERTY [file join $cases cells.lib] VERILOG [file join $cases hand.v] TOP hand \
        LESSON {case_mux 11.2608 case_tap 1.2512}] status output
    list $status {*}[lines $output {^  (cell area|Liberty area|case_tap |case_tap is|case_mux \()|^lesson}]
} -result [list 0 \
    {  cell area      32.5312 um2} \
    {  Liberty area   32.5304 um2} \
    {  case_tap                               1  0.460 x 2.720        1.2512       1.2512    1.2512 (LEF)         1.2512} \
    {  case_tap is not in the Liberty tests/cases/area/cells.lib, so its LEF area stands in the Liberty sum} \
    {  case_tap                           LEF 0.460 x 2.720 um, 1.2512 um2, not in the Liberty, so the LEF area stands} \
    {  case_mux (LEF)                                  11.2608      11.2608  agrees} \
    {  case_mux (Liberty)                              11.2600      11.2608  differs} \
    {  case_tap (LEF)                                   1.2512       1.2512  agrees} \
    {  case_tap is not in the Liberty, so only its LEF area is compared} \
    {lesson: 1 of 3 figures differ: case_mux (Liberty)}]

test area-lesson-unknown {a lesson master that no LEF holds fails} -body {
    lassign [hand LESSON {case_nosuch 1.0}] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: case_nosuch: no LEF macro of that name, so it has no unit area}}

test area-lesson-odd {a lesson list that is not in pairs fails} -body {
    lassign [hand LESSON {cell_area}] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: AREA_LESSON must hold NAME FIGURE pairs, got 'cell_area'}}

# the kit, against 8 x 11.04 x 2.72 and 8 x (7.36 + 4.14) x 2.72 um2 by hand
foreach {name netlist area} {
    enable_flop tests/fixtures/reg8_enable_flop.v 240.2304
    flop_mux tests/cases/area/reg8_flop_mux.v 250.2400
} {
    test area-kit-$name "the kit gives $area um2 for the $name register" -body {
        lassign [report LEF $kit_lef LIBERTY $kit_liberty VERILOG [file join $root $netlist] TOP reg8] status output
        list $status {*}[lines $output {^  (cell area|Liberty area) }]
    } -result [list 0 "  cell area      $area um2" "  Liberty area   $area um2"]
}

# inputs that fail

test area-unknown-master {a DEF component whose master no LEF has fails with the cell} -body {
    lassign [report LEF $lef DEF [file join $cases unknown.def]] status output
    list $status [failure $output]
} -match glob -result {1 {report/area.tcl: tests/cases/area/unknown.def: read_def failed: *unknown library cell referenced (case_nosuch) for instance (ghost)*}}

test area-garbled {a garbled DEF fails with its line} -body {
    lassign [report LEF $lef DEF [file join $cases garbled.def]] status output
    list $status [failure $output]
} -match glob -result {1 {report/area.tcl: tests/cases/area/garbled.def: read_def failed: *garbled.def at line 11, on token 27z0*}}

test area-netlist-unknown {a netlist cell that no LEF has fails with the cell} -body {
    lassign [report LEF $lef LIBERTY [file join $cases cells.lib] VERILOG [file join $cases unknown.v] TOP unknown] status output
    list $status [failure $output]
} -match glob -result {1 {report/area.tcl: tests/cases/area/unknown.v: link_design failed: *instance ghost LEF master case_nosuch not found*}}

test area-fill-only {a DEF of spacers alone fails} -body {
    lassign [report LEF $lef DEF [file join $cases fill_only.def]] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: tests/cases/area/fill_only.def: no instances other than 2 spacers}}

test area-no-rows {a DEF without rows has no core and fails} -body {
    lassign [report LEF $lef DEF [file join $cases no_rows.def]] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: tests/cases/area/no_rows.def: no rows, so no core for the utilization}}

test area-missing-def {a missing DEF fails with its name} -body {
    lassign [report LEF $lef DEF [file join $cases nothere.def]] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: tests/cases/area/nothere.def: no such file}}

test area-missing-lef-file {a missing LEF fails with its name} -body {
    lassign [report LEF [file join $cases nothere.lef] DEF [file join $cases hand.def]] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: tests/cases/area/nothere.lef: no such file}}

test area-missing-lef {a DEF without AREA_LEF fails} -body {
    lassign [report DEF [file join $cases hand.def]] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: AREA_LEF is not set}}

test area-missing-input {no design to read fails} -body {
    lassign [report LEF $lef] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: set exactly one of AREA_DEF, AREA_ODB and AREA_VERILOG (given: none)}}

test area-database-and-lef {a database with AREA_LEF beside it fails} -body {
    lassign [report LEF $lef ODB [file join $cases hand.odb]] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: AREA_LEF is not read with AREA_ODB, which holds its own LEF}}

test area-two-inputs {a DEF and a netlist together fail} -body {
    lassign [report LEF $lef DEF [file join $cases hand.def] VERILOG [file join $cases hand.v]] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: set exactly one of AREA_DEF, AREA_ODB and AREA_VERILOG (given: AREA_DEF, AREA_VERILOG)}}

test area-missing-top {a netlist without AREA_TOP fails} -body {
    lassign [report LEF $lef LIBERTY [file join $cases cells.lib] VERILOG [file join $cases hand.v]] status output
    list $status [failure $output]
} -result {1 {report/area.tcl: AREA_TOP is not set, and AREA_VERILOG needs it}}

cleanupTests
