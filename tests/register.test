package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches register register.tcl]
cd $root

set cases [file join $root tests cases register]
set directions [register::read_directions [file join $root lef uxret_hv.lef]]

proc case {name} {
    file join $::cases $name
}

# A copy of bit.v with one piece of text replaced, in the temporary
# folder, as its path.
proc variant {name from to} {
    set text [bench::read_text [case bit.v] "the case"]
    if {[string first $from $text] < 0} {
        error "bit.v holds no '$from'"
    }
    makeFile [string map [list $from $to] $text] $name
}

# the cone of bit 1 of a netlist
proc bit_cone {path} {
    register::cone [register::read_verilog $path tmr_reg8] $::directions 1
}

# the masters of a cone's instances, with their counts
proc masters {bit} {
    set counts {}
    foreach instance [dict get $bit instances] {
        dict incr counts [lindex $instance 1]
    }
    lsort -stride 2 [dict get $counts]
}

# an ngspice output of the bench's lines
proc output {lines {done 1}} {
    set text [join [concat {"Circuit: * one bit of tmr_reg8"} $lines] \n]
    if {$done} {
        append text "\nregister done\n"
    }
    return $text
}

# netlist reader

test register-verilog-case {the case's module, its ports by direction and its instances} -body {
    set module [register::read_verilog [case bit.v] tmr_reg8]
    list [dict get $module ports] [dict get $module directions] [llength [dict get $module instances]] \
        [lindex [dict get $module instances] 2]
} -result {{clk d q tie_high tie_low} {clk input d input q output tie_high output tie_low output} 9 {master uxret_hv__dicelatch_1 {D {d[1]} D_N data_n GATE clock_n Q master_q Q_N master_q_n}}}

test register-verilog-missing {a missing netlist fails} -body {
    register::read_verilog [case nothing.v] tmr_reg8
} -returnCodes error -match glob -result "*nothing.v: cannot read the block's netlist"

test register-verilog-top {a netlist without the top module fails} -body {
    register::read_verilog [case bit.v] nokit_top
} -returnCodes error -match glob -result "*bit.v: no module nokit_top"

test register-verilog-assign {a statement that is no declaration or instance fails with its line} -body {
    register::read_verilog [variant assign.v {uxret_hv__inv_1 other (.A(q_a), .Y(q_b));} {assign q_b = !q_a;}] tmr_reg8
} -returnCodes error -match glob -result "*assign.v line 19: not a declaration or an instance: assign q_b = !q_a"

test register-verilog-comment-lines {a block comment over two lines keeps the line numbers after it} -body {
    register::read_verilog [variant two_line_comment.v {/* the two copies of bit 1 */} "/* the two copies\n   of bit 1 */\n    assign q_b = !q_a;"] tmr_reg8
} -returnCodes error -match glob -result "*two_line_comment.v line 10: not a declaration or an instance: assign q_b = !q_a"

test register-verilog-comment-open {a block comment that does not end fails} -body {
    register::read_verilog [variant open_comment.v {of bit 1 */} {of bit 1}] tmr_reg8
} -returnCodes error -match glob -result "*open_comment.v: a block comment does not end"

test register-verilog-undeclared {a net that is not declared fails} -body {
    register::read_verilog [variant undeclared.v {.A(master_q), .Y(slave_d_n)} {.A(master_qq), .Y(slave_d_n)}] tmr_reg8
} -returnCodes error -match glob -result "*undeclared.v line 17: instance slave_d_n_inverter pin A: master_qq is not declared"

test register-verilog-range {a bit outside its vector's range fails} -body {
    register::read_verilog [variant out_of_range.v {.A(d[1]), .Y(data_n)} {.A(d[2]), .Y(data_n)}] tmr_reg8
} -returnCodes error -match glob -result "*out_of_range.v line 13: instance data pin A: d\\\[2\\\] lies outside \\\[1:0\\\]"

test register-verilog-bus {a whole vector on a pin fails} -body {
    register::read_verilog [variant whole_bus.v {.A(d[1]), .Y(data_n)} {.A(d), .Y(data_n)}] tmr_reg8
} -returnCodes error -match glob -result "*whole_bus.v line 13: instance data pin A: d is a vector, where a pin takes one bit"

test register-verilog-comma {an empty connection between two commas fails} -body {
    register::read_verilog [variant double_comma.v {.A(clk), .Y(clock_n)} {.A(clk), , .Y(clock_n)}] tmr_reg8
} -returnCodes error -match glob -result "*double_comma.v line 12: instance clock has a connection that is not of the form .PIN(NET)"

test register-verilog-end {a module without endmodule fails} -body {
    register::read_verilog [variant no_endmodule.v endmodule {}] tmr_reg8
} -returnCodes error -match glob -result "*no_endmodule.v: module tmr_reg8 has no endmodule"

# pin directions

test register-lef-directions {the library LEF gives the latch's and the voter's pins} -body {
    list [dict get $directions uxret_hv__dicelatch_1 D_N] [dict get $directions uxret_hv__dicelatch_1 Q_N] \
        [dict get $directions uxret_hv__maj3_1 C] [dict get $directions uxret_hv__inv_1 VPWR]
} -result {input output input inout}

test register-lef-missing {a missing LEF fails} -body {
    register::read_directions [case nothing.lef]
} -returnCodes error -match glob -result "*nothing.lef: cannot read it"

test register-lef-empty {a LEF without a MACRO fails} -body {
    register::read_directions [case no_macro.lef]
} -returnCodes error -match glob -result "*no_macro.lef: no MACRO"

test register-lef-garbled {a direction that LEF does not have fails with its line} -body {
    register::read_directions [case bad_direction.lef]
} -returnCodes error -match glob -result "*bad_direction.lef:4: not a DIRECTION of a PIN: DIRECTION INPUTS ;"

test register-lef-no-direction {a pin without a direction fails} -body {
    register::read_directions [case no_direction.lef]
} -returnCodes error -match glob -result "*no_direction.lef: pin Y of uxret_hv__inv_1 has no DIRECTION"

# the bit's cone

test register-cone-case {bit 1 of the case holds every cell back to clk and d[1], and not the tie} -body {
    set bit [bit_cone [case bit.v]]
    list [lmap instance [dict get $bit instances] {lindex $instance 0}] [dict get $bit judged]
} -result {{clock data master other slave slave_d_inverter slave_d_n_inverter vote} {q_a q_b {q[1]}}}

test register-cone-block {bit 0 of flow/tmr_reg8.v holds three flip-flops of two latches and six inverters, and the voter} -body {
    set bit [register::cone [register::read_verilog [file join $root flow tmr_reg8.v] tmr_reg8] $directions 0]
    list [masters $bit] [dict get $bit judged]
} -result {{uxret_hv__dicelatch_1 6 uxret_hv__inv_1 18 uxret_hv__maj3_1 1} {copy0_bit0_q copy1_bit0_q copy2_bit0_q {q[0]}}}

test register-cone-outside {a net of the bit that also drives a cell outside it fails} -body {
    bit_cone [variant outside_load.v endmodule "    uxret_hv__inv_1 outside (.A(master_q), .Y(q\[0\]));\nendmodule"]
} -returnCodes error -result {net master_q of bit 1 also drives outside, which lies outside the bit}

test register-cone-drivers {a net with two drivers fails} -body {
    bit_cone [variant two_drivers.v {.LO(tie_low)} {.LO(q_b)}]
} -returnCodes error -result {net q_b is driven by other and by tie}

test register-cone-undriven {a net of the bit that nothing drives fails} -body {
    bit_cone [variant no_driver.v {uxret_hv__inv_1 other (.A(q_a), .Y(q_b));} {}]
} -returnCodes error -result {net q_b of bit 1 has no driver}

test register-cone-inputs {a bit that reaches another input than clk and its d fails} -body {
    bit_cone [variant other_input.v {.A(q_a), .Y(q_b)} {.A(d[0]), .Y(q_b)}]
} -returnCodes error -result {bit 1 reaches the inputs clk, d[0], d[1], where the bench drives clk and d[1]}

test register-cone-output {a bit that the block does not have fails} -body {
    register::cone [register::read_verilog [case bit.v] tmr_reg8] $directions 2
} -returnCodes error -result {q[2] is not an output of tmr_reg8}

# the deck

proc case_deck {path} {
    set netlists {}
    foreach cell {uxret_hv__inv_1 uxret_hv__dicelatch_1 uxret_hv__maj3_1} {
        dict set netlists $cell [case cells.spice]
    }
    set options [dict create corner tt_025C_3v30 conditions {vdd 3.3} models {} netlists $netlists directions $::directions]
    register::deck $options [bit_cone $path]
}

test register-deck-ports {an instance follows its .subckt's port order, with supplies on their rails and an open output on a node of its own} -body {
    set lines [split [case_deck [case bit.v]] \n]
    list [lsearch -inline -glob $lines "xdriven_master *"] [lsearch -inline -glob $lines "xstiff_slave *"] \
        [lsearch -inline -glob $lines "xdriven_driver *"] [lsearch -inline -glob $lines "rstiff *"]
} -result {{xdriven_master driven_d_1 driven_data_n driven_clock_n driven_master_q driven_master_q_n 0 0 vpwr vpwr uxret_hv__dicelatch_1} {xstiff_slave stiff_slave_d stiff_slave_d_n clk stiff_q_a stiff_slave_q_n 0 0 vpwr vpwr uxret_hv__dicelatch_1} {xdriven_driver driven_source 0 0 vpwr vpwr driven_d_1 uxret_hv__inv_1} {rstiff stiff_source stiff_d_1 100}}

test register-deck-netlist {a cell of the bit without a netlist fails} -body {
    case_deck [variant tie_input.v {.C(q_a)} {.C(tie_high)}]
} -returnCodes error -result {no netlist of uxret_hv__conb_1}

test register-deck-reads {one level measure for each judged net of each copy at each word} -body {
    set lines [split [case_deck [case bit.v]] \n]
    list [llength [lsearch -all -glob $lines "meas tran level*"]] [lsearch -inline -glob $lines "meas tran level3 *"] \
        [lsearch -inline -glob $lines "echo \"register level stiff q\\\[1\\\] 7 *"]
} -result {48 {meas tran level3 find v(driven_q_a) at=8.900000e-08} {echo "register level stiff q[1] 7 $&level47"}}

test register-instance-open {an open input fails} -body {
    register::instance_line driven {slave uxret_hv__dicelatch_1 {D d D_N d_n Q q}} {D D_N GATE Q Q_N VGND VNB VPB VPWR} $directions
} -returnCodes error -result {instance slave: input GATE of uxret_hv__dicelatch_1 is not connected}

# timing, by hand from a 20 ns period, 5 ns data delay and 1 ns read

test register-times {edges, data moves and reads in ns} -body {
    lmap value [list [register::rising 0] [register::rising 7] [register::data_edge 0] [register::data_edge 1] \
        [register::read_time 0] [register::end_time]] {format %.1f [expr {$value * 1e9}]}
} -result {10.0 150.0 0.0 15.0 29.0 170.0}

test register-data-polarity {the inverted wave starts high for a word 0, and moves only where the word does} -body {
    list [register::data_wave 3.3 0] [register::data_wave 3.3 1]
} -result {{pwl(0 3.3 1.500000e-08 3.3 1.520000e-08 0 3.500000e-08 0 3.520000e-08 3.3 5.500000e-08 3.3 5.520000e-08 0 9.500000e-08 0 9.520000e-08 3.3 1.350000e-07 3.3 1.352000e-07 0)} {pwl(0 0 1.500000e-08 0 1.520000e-08 3.3 3.500000e-08 3.3 3.520000e-08 0 5.500000e-08 0 5.520000e-08 3.3 9.500000e-08 3.3 9.520000e-08 0 1.350000e-07 0 1.352000e-07 3.3)}}

# levels and counts

test register-right-edges {a level just inside 10 % of the supply reads right and one just past reads wrong, for both values} -body {
    list [register::right 2.971 1 3.3] [register::right 2.969 1 3.3] [register::right 0.329 0 3.3] [register::right 0.331 0 3.3]
} -result {1 0 1 0}

test register-count-recorded {a run of today's block at tt: by hand, each word 0 (words 0, 2, 5 and 6) reads 3.3 V on every net of the driven copy, and the stiff copy reads every word} -body {
    set levels [register::read_output [bench::read_text [case tt_levels.out] "the case"]]
    set judged {copy0_bit0_q copy1_bit0_q copy2_bit0_q {q[0]}}
    set driven [register::wrong $levels driven $judged 3.3]
    list [dict map {net misses} $driven {lmap miss $misses {lindex $miss 0}}] [register::wrong $levels stiff $judged 3.3]
} -result {{copy0_bit0_q {0 2 5 6} copy1_bit0_q {0 2 5 6} copy2_bit0_q {0 2 5 6} {q[0]} {0 2 5 6}} {copy0_bit0_q {} copy1_bit0_q {} copy2_bit0_q {} {q[0]} {}}}

test register-count-missing {a judged net without a level at a word fails} -body {
    set levels [register::read_output [output {"register end 170" "register level driven q 0 3.3"}]]
    register::wrong $levels driven q 3.3
} -returnCodes error -result {no level of q on the driven copy at word 1 in ngspice's output}

test register-output-cut {an output without the done line fails} -body {
    register::read_output [output {"register end 170"} 0]
} -returnCodes error -match glob -result "*ends before 'register done'*"

test register-output-short {a transient that stops before its end fails} -body {
    register::read_output [output {"register end 169.9"}]
} -returnCodes error -result {the transient ended at 169.900 ns, before its end at 170.000 ns}

test register-output-no-end {an output without the end line fails} -body {
    register::read_output [output {"register level driven q 0 3.3"}]
} -returnCodes error -result {ngspice's output has no end line, so how far the transient ran is not known}

test register-output-garbled {a level that is not a number fails with its line} -body {
    register::read_output [output {"register end 170" "register level driven q 0 nan"}]
} -returnCodes error -match glob -result "ngspice line 3: nan is not a number:*"

test register-output-failed-measure {a level line that a failed measure left short fails} -body {
    register::read_output [output {"register end 170" "register level driven q 0"}]
} -returnCodes error -match glob -result "ngspice line 3: a measure failed, so the level line of driven q 0 holds 0 of 1 figures"

# arguments

test bench-arguments {options become a dict of names without dashes} -body {
    bench::arguments {--corner ss_100C_3v30 --folder build/x} {--corner --block --folder}
} -result {corner ss_100C_3v30 folder build/x}

test bench-arguments-value {an option without its value is a usage error} -body {
    bench::arguments {--corner} {--corner --block --folder}
} -returnCodes error -result usage

test bench-arguments-unknown {an option the bench does not take is a usage error} -body {
    bench::arguments {--liberty x.lib} {--corner --block --folder}
} -returnCodes error -result usage

test bench-corner {a corner's conditions and its model section with seed and temperature} -body {
    set setting [bench::corner_setting ss_100C_3v30]
    list [dict get $setting conditions] [lrange [dict get $setting models] end-1 end] \
        [file tail [lindex [lsearch -inline -glob [dict get $setting models] ".include */parameters_fet_*"] 1]]
} -result {{process ss temp 100 vdd 3.3} {{.option seed=1} {.temp 100}} parameters_fet_ss.spice}

test bench-corner-unknown {a corner the characteriser does not have fails} -body {
    bench::corner_setting nokit_025C_3v30
} -returnCodes error -match glob -result "unknown corner nokit_025C_3v30*"

test register-usage {an argument that the bench does not take exits 2} -body {
    register::main {--nokit tt}
} -errorOutput "usage: tclsh benches/register/register.tcl \[--corner CORNER\] \[--block PATH\] \[--folder PATH\]\n" -result 2

cleanupTests
