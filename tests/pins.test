package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pins]
source [file join $root checks pins.tcl]
target::load [file join $root rules target.tcl]

proc check_case {name} {
    global cases
    pins::check [file join $cases $name.lef]
}

proc check_error {name} {
    global cases
    if {![catch {pins::check [file join $cases $name.lef]} message]} {
        return "no error"
    }
    string map [list $cases/ ""] $message
}

# crossing at (0.24, 2.035) with the 0.17 um contact square
test pins-exact {a pin whose edges meet the contact square covers its crossing} -body {
    check_case exact
} -result {{{case_exact A: 1 crossing, 1 clear (0.240 2.035 li1)}} {}}

test pins-short-left {a pin 0.005 um short on the left covers no crossing} -body {
    check_case short
} -result {{{case_short A: 0 crossings, 0 clear}} {{case_short A}}}

test pins-short-below {a pin 0.005 um short below covers no crossing} -body {
    check_case low
} -result {{{case_low A: 0 crossings, 0 clear}} {{case_low A}}}

test pins-split {two rectangles that meet cover the square between them} -body {
    check_case split
} -result {{{case_split A: 1 crossing, 1 clear (0.240 2.035 li1)}} {}}

test pins-gap {two rectangles 0.005 um apart do not} -body {
    check_case gap
} -result {{{case_gap A: 0 crossings, 0 clear}} {{case_gap A}}}

test pins-layers {li1 and met1 halves are not joined} -body {
    check_case layers
} -result {{{case_layers A: 0 crossings, 0 clear}} {{case_layers A}}}

test pins-met1 {a met1 pin covers a crossing too} -body {
    check_case met1
} -result {{{case_met1 A: 1 crossing, 1 clear, 1 met1 column for a via from met2 (0.720 2.405 met1)}} {}}

test pins-met2 {a pin on met2 alone covers none} -body {
    check_case met2
} -result {{{case_met2 A: 0 crossings, 0 clear}} {{case_met2 A}}}

test pins-origin {ORIGIN moves the pin onto its track} -body {
    check_case origin
} -result {{{case_origin A: 1 crossing, 1 clear (0.240 2.035 li1)}} {}}

test pins-power {supply pins are not signal pins} -body {
    check_case power
} -result {{{case_power: no signal pin}} {}}

test pins-empty {a signal pin with no geometry fails} -body {
    check_case empty
} -result {{{case_empty A: no geometry}} {{case_empty A}}}

test pins-garbled {a RECT of three numbers is refused with its line} -body {
    check_error garbled
} -result {garbled.lef:12: garbled RECT: RECT 0.155 1.950 0.325 ;}

test pins-letters {a RECT with a letter in a number is refused with its line} -body {
    check_error letters
} -result {letters.lef:12: 1.95o is not a length}

test pins-cut {a LEF with no END LIBRARY is refused} -body {
    check_error cut
} -result {cut.lef: no END LIBRARY, so the file is cut off}

test pins-missing {a missing LEF is refused} -body {
    check_error nothere
} -result {nothere.lef: cannot read it}

# the inv_1 input, 0.085 to 0.490 um by 1.800 to 2.120 um in its LEF,
# holds the square round (0.24, 2.035) and no other
test pins-inv_1 {the built inv_1 input covers the one crossing worked out by hand} -body {
    lassign [pins::check [file join $root build hv lef uxret_hv__inv_1.lef]] lines failed
    list [lsearch -inline $lines {uxret_hv__inv_1 A:*}] $failed
} -result {{uxret_hv__inv_1 A: 1 crossing, 1 clear (0.240 2.035 li1)} {}}

test pins-script-fails {the script exits 1 and names the pin} -body {
    list [catch {exec tclsh [file join $root checks pins.tcl] [file join $cases short.lef]} message] \
        [lindex [split $message \n] end]
} -result {1 {checks/pins.tcl: 1 signal pins cover no track crossing clear of other met1: case_short A}}

# The crossing at (0.24, 2.035) takes an mcon whose met1 pad reaches 0.145
# um across and 0.115 um up in one turn, and the other way round in the
# other, and keeps met1.2 (0.14 um) from foreign met1.
test pins-landing-clear {an obstruction 0.255 um right of the crossing leaves room for the tall pad} -body {
    check_case clear_right
} -result {{{case_clear_right A: 1 crossing, 1 clear (0.240 2.035 li1)}} {}}

test pins-landing-blocked {an obstruction 0.005 um nearer blocks both pads} -body {
    check_case blocked_right
} -result {{{case_blocked_right A: 1 crossing, 0 clear (0.240 2.035 li1) under met1}} {{case_blocked_right A}}}

test pins-landing-above {an obstruction above leaves the wide pad} -body {
    check_case above_only
} -result {{{case_above_only A: 1 crossing, 1 clear (0.240 2.035 li1)}} {}}

test pins-landing-right {an obstruction to the right leaves the tall pad} -body {
    check_case right_only
} -result {{{case_right_only A: 1 crossing, 1 clear (0.240 2.035 li1)}} {}}

test pins-landing-both {obstructions above and to the right block both pads, in either order} -body {
    list [check_case above_right] [check_case right_above]
} -result {{{{case_above_right A: 1 crossing, 0 clear (0.240 2.035 li1) under met1}} {{case_above_right A}}} {{{case_right_above A: 1 crossing, 0 clear (0.240 2.035 li1) under met1}} {{case_right_above A}}}}

test pins-landing-own {the pin's own met1 over its crossing blocks nothing} -body {
    check_case own_met1
} -result {{{case_own_met1 A: 2 crossings, 2 clear, 2 met1 columns for a via from met2 (0.240 2.035 li1) (0.240 2.035 met1) (0.720 2.035 met1)}} {}}

test pins-landing-foreign {another pin's met1 over the crossing blocks it} -body {
    check_case foreign
} -result {{{case_foreign A: 1 crossing, 0 clear (0.240 2.035 li1) under met1} {case_foreign B: 2 crossings, 2 clear, 2 met1 columns for a via from met2 (0.720 2.035 li1) (0.240 2.035 met1) (0.720 2.035 met1)}} {{case_foreign A}}}

test pins-strap {a met1 strap between tracks is reached by a via from met2} -body {
    check_case strap
} -result {{{case_strap A: 0 crossings, 0 clear, 3 met1 columns for a via from met2}} {}}

test pins-obs-garbled {a garbled RECT in an obstruction is refused with its line} -body {
    check_error obs_garbled
} -result {obs_garbled.lef:17: garbled RECT: RECT 0.500 1.500 0.800 ;}

cleanupTests
