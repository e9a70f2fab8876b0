package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases strike]
source [file join $root benches strike strike.tcl]

proc case_text {name} {
    bench::read_text [file join $::cases $name] "the case"
}

set plain [dict get $strike::latches plain]
set dice [dict get $strike::latches dice]
set plain_strikes [strike::strikes $plain {}]

# a strike of the list by its label
proc pick {strikes label} {
    foreach strike $strikes {
        if {[dict get $strike label] eq $label} {
            return $strike
        }
    }
    error "no strike $label"
}

# hardening table

test strike-table-rows {the DICE latch's table reads as eight typed rows} -body {
    set rows [strike::read_table [file join $root cells dicelatch_1 uxret_hd__dicelatch_1.hardening.tcl]]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {8 {X1 X3 p p} {X4 X1 p n}}

test strike-table-garbled {a distance that is not a number fails with its line} -body {
    strike::read_table [file join $cases garbled.hardening.tcl]
} -returnCodes error -match glob -result "*garbled.hardening.tcl line 2: not a row of the form*"

test strike-table-type {a diffusion type other than p or n fails} -body {
    strike::read_table [file join $cases bad_type.hardening.tcl]
} -returnCodes error -match glob -result "*bad_type.hardening.tcl line 2: not a row*"

test strike-table-empty {a table without a row fails} -body {
    strike::read_table [file join $cases empty.hardening.tcl]
} -returnCodes error -match glob -result "*empty.hardening.tcl: no pair row"

test strike-table-missing {a missing table fails} -body {
    strike::read_table [file join $cases nothing.hardening.tcl]
} -returnCodes error -match glob -result "*nothing.hardening.tcl: cannot read the hardening table"

# strikes and their pushes

test strike-single-push {a node storing 1 is lowered and one storing 0 raised} -body {
    list [llength $plain_strikes] [dict get [pick $plain_strikes single_q_1] push] \
        [dict get [pick $plain_strikes single_q_0] push] [dict get [pick $plain_strikes single_q_n_1] push]
} -result {4 {Q -1} {Q 1} {Q_N 1}}

test strike-typed-push {a typed row pushes p diffusion up and n diffusion down in both states} -body {
    set strikes [strike::strikes $dice {{X1 X2 p n}}]
    list [dict get [pick $strikes pair_x1_x2_pn_1] push] [dict get [pick $strikes pair_x1_x2_pn_0] push]
} -result {{X1 1 X2 -1} {X1 1 X2 -1}}

test strike-untyped-push {an untyped row pushes both nodes away from their levels} -body {
    set strikes [strike::strikes $dice {{X1 X3 {} {}}}]
    list [dict get [pick $strikes pair_x1_x3__1] push] [dict get [pick $strikes pair_x1_x3__0] push]
} -result {{X1 -1 X3 -1} {X1 1 X3 1}}

test strike-unknown-node {a table row that names no storage node fails} -body {
    strike::strikes $dice [strike::read_table [file join $cases unknown_node.hardening.tcl]]
} -returnCodes error -result {the hardening table names X5, which is not a storage node of uxret_hv__dicelatch_1}

# netlist copies

test strike-bring-out {the copy is renamed, and storage nodes that are ports add none} -body {
    lassign [strike::bring_out [file join $root twins plainlatch uxret_cmp__plainlatch.spice] uxret_cmp__plainlatch copy {Q Q_N}] text ports
    list $ports [lsearch -inline -regexp [split $text \n] {^\.subckt}]
} -result {{D D_N GATE Q Q_N VGND VNB VPB VPWR} {.subckt copy D D_N GATE Q Q_N VGND VNB VPB VPWR}}

test strike-bring-out-inner {X1 and X2 of the DICE latch follow the ports} -body {
    lassign [strike::bring_out [file join $cases no_x2.spice] uxret_hv__dicelatch_1 copy {X1 Q}] text ports
    set ports
} -result {D D_N GATE Q Q_N VGND VNB VPB VPWR X1}

test strike-node-missing {a storage node that the netlist lacks fails with its name} -body {
    strike::bring_out [file join $cases no_x2.spice] uxret_hv__dicelatch_1 copy {X1 X2 Q Q_N}
} -returnCodes error -match glob -result "*no_x2.spice: .subckt uxret_hv__dicelatch_1 has no node X2"

test strike-no-subckt {a netlist without the cell fails} -body {
    strike::bring_out [file join $cases no_x2.spice] uxret_cmp__plainlatch copy {Q}
} -returnCodes error -match glob -result "*no_x2.spice: no .subckt uxret_cmp__plainlatch"

# reading ngspice's output

test strike-read-whole {a whole output reads back} -body {
    set output [strike::read_output [case_text plain_strikes.out]]
    list [dict get $output end single_q_1] [dict get $output level {single_q_1 layout Q}] \
        [dict get $output charge {single_q_n_0 schematic Q_N}]
} -result {7 {3.25061 -7.70047E-08} -150.061}

test strike-read-truncated {an output cut before its done line fails} -body {
    strike::read_output [string map {"strike done" ""} [case_text plain_strikes.out]]
} -returnCodes error -result {the ngspice output ends before 'strike done', so the run was cut short}

test strike-read-failed-measure {a line that a failed measure left short fails} -body {
    strike::read_output [string map {"layout Q 3.25061 -7.70047E-08" "layout Q 3.25061"} [case_text plain_strikes.out]]
} -returnCodes error -result {ngspice line 2: a measure failed, so the level line of single_q_1 layout Q holds 1 of 2 figures}

test strike-read-garbled {a figure that is not a number fails} -body {
    strike::read_output [string map {"layout Q -150.061" "layout Q nan"} [case_text plain_strikes.out]]
} -returnCodes error -match glob -result "ngspice line 4: nan is not a number:*"

test strike-read-unknown {an unknown bench line fails} -body {
    strike::read_output "strike levels a b\n[case_text plain_strikes.out]"
} -returnCodes error -match glob -result "ngspice line 1: unknown bench line:*"

# outcomes

test strike-outcome {each single strike flips both copies of the plain latch} -body {
    set output [strike::read_output [case_text plain_strikes.out]]
    lmap strike $plain_strikes {
        list [strike::outcome $output $plain $strike layout 3.3] [strike::outcome $output $plain $strike schematic 3.3]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test strike-outcome-kept {a latch that keeps its levels reads as kept} -body {
    set text [string map {"layout Q 3.25061 -7.70047E-08" "layout Q 3.25061 3.29" "layout Q_N -0.0193532 3.3" "layout Q_N -0.0193532 0.01"} [case_text plain_strikes.out]]
    strike::outcome [strike::read_output $text] $plain [pick $plain_strikes single_q_1] layout 3.3
} -result 0

test strike-outcome-short {a strike whose transient ends before the read fails} -body {
    set text [string map {"strike end single_q_1 7" "strike end single_q_1 6.5"} [case_text plain_strikes.out]]
    strike::outcome [strike::read_output $text] $plain [pick $plain_strikes single_q_1] layout 3.3
} -returnCodes error -result {strike single_q_1 ended at 6.500 ns, before the read at 7.000 ns}

test strike-outcome-undecided {a node between the bands at the read fails} -body {
    set text [string map {"layout Q 3.25061 -7.70047E-08" "layout Q 3.25061 1.6"} [case_text plain_strikes.out]]
    strike::outcome [strike::read_output $text] $plain [pick $plain_strikes single_q_1] layout 3.3
} -returnCodes error -result {strike single_q_1 on the layout is undecided at the read: Q 1.600 V, Q_N 3.300 V}

test strike-outcome-band {a node 0.32 V from its rail is inside the band and one 0.34 V away is not} -body {
    set inside [string map {"layout Q 3.25061 -7.70047E-08" "layout Q 3.25061 0.32"} [case_text plain_strikes.out]]
    set outside [string map {"layout Q 3.25061 -7.70047E-08" "layout Q 3.25061 0.34"} [case_text plain_strikes.out]]
    list [strike::outcome [strike::read_output $inside] $plain [pick $plain_strikes single_q_1] layout 3.3] \
        [catch {strike::outcome [strike::read_output $outside] $plain [pick $plain_strikes single_q_1] layout 3.3}]
} -result {1 1}

test strike-outcome-not-written {a latch that does not hold the written state before the strike fails} -body {
    set text [string map {"layout Q 3.25061 -7.70047E-08" "layout Q 2.9 -7.70047E-08"} [case_text plain_strikes.out]]
    strike::outcome [strike::read_output $text] $plain [pick $plain_strikes single_q_1] layout 3.3
} -returnCodes error -result {strike single_q_1 on the layout: Q lies at 2.900 V before the strike, not at the written 3.3 V}

# picks

test strike-furthest {the charge furthest from the stated one is picked in either order} -body {
    list [strike::furthest {a 149 b 152} 150] [strike::furthest {b 152 a 149} 150] [strike::furthest {a 151 b 148.5} 150] \
        [strike::furthest {a 151 b 149} 150]
} -result {{b 152} {b 152} {b 148.5} {a 151}}

test strike-furthest-empty {nothing to pick from fails} -body {
    strike::furthest {} 150
} -returnCodes error -result {no value to pick from}

test strike-extreme {the least and the greatest are picked in either order} -body {
    list [strike::extreme {a 3 b 2} least] [strike::extreme {b 2 a 3} least] \
        [strike::extreme {a 3 b 2} greatest] [strike::extreme {b 2 a 3} greatest]
} -result {{b 2} {b 2} {a 3} {a 3}}

test strike-charge-limit {a carried charge 1 % from the stated is allowed and just past it is not} -body {
    list [strike::charge_off 151.5 150] [strike::charge_off 151.51 150] [strike::charge_off 148.5 150] [strike::charge_off 148.49 150]
} -result {0 1 0 1}

test strike-charges-sense {a lowered node's charge counts as carried when its current leaves the node} -body {
    set output [strike::read_output [case_text plain_strikes.out]]
    dict get [strike::charges $output $plain_strikes] {single_q_1 layout Q}
} -result 150.061

# bisection brackets

test strike-brackets {a closed bracket gives its ends} -body {
    strike::brackets {bracket {{single_q_1 layout} {21.5 21.58 13}}} [list [pick $plain_strikes single_q_1]] layout
} -result {single_q_1 {21.5 21.58}}

test strike-bracket-open {a bracket wider than the resolution fails} -body {
    strike::brackets {bracket {{single_q_1 layout} {21.5 21.7 20}}} [list [pick $plain_strikes single_q_1]] layout
} -returnCodes error -result {strike single_q_1 on the layout: the bisection stopped after 20 steps with a bracket of 21.500 to 21.700 fC}

test strike-bracket-short {a bisection step whose transient ends before the read fails} -body {
    strike::brackets {step {{single_q_1 layout} {600 1 7} {single_q_1 layout} {300 1 6.9}} bracket {{single_q_1 layout} {21.5 21.58 13}}} \
        [list [pick $plain_strikes single_q_1]] layout
} -returnCodes error -result {strike single_q_1 on the layout: the step at 300.00 fC ended at 6.900 ns, before the read at 7.000 ns}

test strike-bracket-missing {a strike whose ceiling does not flip the latch has no bracket and fails} -body {
    strike::brackets {} [list [pick $plain_strikes single_q_1]] layout
} -returnCodes error -result {strike single_q_1 on the layout: 4 times the stated charge does not flip the latch, so its critical charge has no bracket}

# recovery

test strike-recovery {the recovery runs from the strike to the last time outside the band} -body {
    set strike [pick [strike::strikes $dice {}] single_x1_1]
    list [format %.3f [strike::recovery {recovery {{single_x1_1 layout X1} 4.651}} $strike layout]] \
        [strike::recovery {recovery {{single_x1_1 layout X1} 0}} $strike layout]
} -result {651.000 0.0}

# options

test strike-usage {an unknown latch is a usage error} -body {
    strike::options {twin} {} $root
} -returnCodes error -result usage

test strike-signoff-environment {signoff's environment must be whole} -body {
    strike::options {dice} {SIGNOFF_CORNER tt_025C_3v30 SIGNOFF_VDD 3.3} $root
} -returnCodes error -result {signoff set SIGNOFF_CORNER but not SIGNOFF_PROCESS}

# ngspice runs

# The critical charge of the plain latch's schematic at tt, with the
# stored 1 on Q lowered: a strike 0.2 fC below the bracket keeps the latch
# and one 0.2 fC above it flips it.
test strike-qcrit-edges {a charge just below the critical charge keeps the plain latch and one just above flips it} -setup {
    set folder [makeDirectory strike_qcrit]
} -body {
    set schematic [file join $root twins plainlatch uxret_cmp__plainlatch.spice]
    set options [strike::copies [strike::options [list plain --corner tt_025C_3v30 --netlist $schematic --folder $folder] {} $root]]
    set strike [pick $plain_strikes single_q_1]
    set search [strike::read_output [bench::run [file join $folder search] [strike::search_deck $options $plain [list $strike]]]]
    lassign [dict get [strike::brackets $search [list $strike] layout] single_q_1] low high
    set outcomes {}
    foreach charge [list [expr {($low - 0.2) * 1e-15}] [expr {($high + 0.2) * 1e-15}]] {
        set output [strike::read_output [bench::run [file join $folder edge] [strike::strike_deck $options $plain [list $strike] $charge]]]
        lappend outcomes [strike::outcome $output $plain $strike layout 3.3]
    }
    list [expr {$low > 5 && $high < 100}] $outcomes
} -cleanup {
    removeDirectory strike_qcrit
} -result {1 {0 1}}

# The recovery of X4 storing 1 on the extracted DICE latch at tt, against
# a deck written here with a behavioural source and ngspice's own crossing
# measure. The bench's figure is the last step outside the band, which may
# lie up to one greatest step before the crossing.
test strike-recovery-second {the bench's recovery time agrees with a second simulation written apart} -setup {
    set folder [makeDirectory strike_recovery]
} -body {
    set extracted [file join $root build extracted uxret_hv__dicelatch_1.spice]
    set options [strike::copies [strike::options [list dice --corner tt_025C_3v30 --netlist $extracted --folder $folder] {} $root]]
    set strike [pick [strike::strikes $dice {}] single_x4_0]
    set output [strike::read_output [bench::run [file join $folder bench] [strike::strike_deck $options $dice [list $strike] 150e-15]]]
    set bench [strike::recovery $output $strike layout]

    set lines [list "* recovery of X4 lowered, written apart from the strike bench" {*}[char::model_lines tt] ".temp 25" \
        ".include $extracted" \
        ".func strike() {time > 4n ? 150f/95p*(exp(-(time-4n)/100p) - exp(-(time-4n)/5p)) : 0}" \
        "vpwr vpwr 0 3.3" "vgate gate 0 pwl(0 3.3 1n 3.3 1.05n 0)" \
        "vd d 0 pwl(0 0 2n 0 2.05n 3.3)" "vd_n d_n 0 pwl(0 3.3 2n 3.3 2.05n 0)" \
        "vmark mark 0 pwl(0 0 4n 0 4.001n 1)" "rmark mark 0 1k" \
        "xlatch d d_n gate q q_n 0 0 vpwr vpwr uxret_hv__dicelatch_1" \
        "bstrike q_n 0 i=strike()" \
        ".control" "set num_threads=1" "tran 1p 7n 0 1p" \
        "meas tran back when v(q_n)=2.97 rise=LAST" "let back_ps = (back - 4n) * 1e12" \
        "echo \"second \$&back_ps\"" "quit" ".endc" ".end"]
    set path [file join $folder second.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set text [exec sh -c {cd "$1" && exec ngspice -b second.sp} sh $folder 2>@1]
    if {![regexp -line {^second (\S+)$} $text -> second]} {
        error "the second simulation printed no recovery"
    }
    list [expr {$bench > 300}] [expr {abs($bench - $second) <= 0.02 * $second}]
} -cleanup {
    removeDirectory strike_recovery
} -result {1 1}

cleanupTests
