# The libraries that make lib characterises: their cells, corners and table
# points. The Makefile and every script under char/ read them from here.

namespace eval char {
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25}
        ss_100C_1v60 {process ss vdd 1.6 temp 100}
        tt_025C_3v30 {process tt vdd 3.3 temp 25}
        ss_100C_3v30 {process ss vdd 3.3 temp 100}
        ff_n40C_3v30 {process ff vdd 3.3 temp -40 grid tt}
        sf_025C_3v30 {process sf vdd 3.3 temp 25 grid tt}
        fs_025C_3v30 {process fs vdd 3.3 temp 25 grid tt}
    }

    # thresholds in percent of the supply, written into every Liberty header
    variable thresholds {delay 50 slew_lower 20 slew_upper 80}

    # Input slews run from 10 ps to the corner's largest, geometrically, as
    # the kit's own tables do. Loads run from 0.5 fF to each cell's largest.
    # A corner with a grid takes the slews, loads and holds of that process.
    variable points 7
    variable least_slew 0.01
    variable greatest_slew {tt 1.5 ss 5.0}
    variable least_load 0.0005

    # A latch's setup and pulse width are the least at which each output
    # still crosses 50 % no more than pushout percent later than when the
    # data or the enable came long before. Its hold is the least at which
    # no stored output moves more than glitch percent of the supply beyond
    # its move when the data changes long after. Each is a bisection of at
    # most steps steps to a bracket of resolution ns, at points slews and
    # loads of each axis.
    variable constraint {points 3 pushout 10 glitch 10 steps 30 resolution 0.001}

    # the table point of every Verilog specify delay, input slew in ns and load in pF
    variable specify_point {slew 0.1 load 0.005}

    # Each edge starts from settled inputs, and its ramp is followed by a
    # hold: from 1 ns at the least load to the corner's figure here at the
    # greatest, in ns. Where the output has not come within the settled
    # share of the supply, in percent, of its rail by the end of a hold, the
    # run is repeated with the hold doubled, up to holds runs.
    variable settle {least 1 tt 4 ss 8}
    variable settled 1
    variable holds 4

    variable libraries {
        uxret_hd {
            prefix uxret_hd__
            corners {tt_025C_1v80 ss_100C_1v60}
            height 2.72
            lef build/hd/lef/{cell}.lef
            model cells/{base}/uxret_hd__{base}.v
            cells {
                inv_1 {loads {tt 0.181284 ss 0.409708}}
                conb_1 {}
                maj3_1 {loads {tt 0.15565 ss 0.331126}}
                dicelatch_1 {loads {tt 0.074 ss 0.154} latch {enable GATE data D data_n D_N}}
            }
            without_liberty {tap_1 fill_1}
        }
        uxret_hv {
            prefix uxret_hv__
            corners {tt_025C_3v30 ss_100C_3v30}
            more_corners {ff_n40C_3v30 sf_025C_3v30 fs_025C_3v30}
            height 4.07
            lef build/hv/lef/{cell}.lef
            model build/hv/verilog/{cell}.v
            cells {
                inv_1 {loads {tt 0.085 ss 0.19}}
                conb_1 {}
                maj3_1 {loads {tt 0.073 ss 0.163}}
                dicelatch_1 {loads {tt 0.05 ss 0.133} latch {enable GATE data D data_n D_N}}
            }
            without_liberty {tap_1 fill_1}
        }
        kitref {
            prefix sky130_fd_sc_hd__
            corners {tt_025C_1v80 ss_100C_1v60}
            height 2.72
            lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
            cells {
                inv_1 {loads {tt 0.181284 ss 0.409708} functions {Y !A}}
                inv_4 {loads {tt 0.563059 ss 1.2169} functions {Y !A} points 13}
                buf_2 {loads {tt 0.315867 ss 0.669871} functions {X A}}
                maj3_1 {loads {tt 0.15565 ss 0.331126} functions {X {(A&B)|(A&C)|(B&C)}}}
            }
            without_liberty {}
        }
    }
}

proc char::library {name} {
    variable libraries
    if {![dict exists $libraries $name]} {
        error "unknown library $name; the libraries are [dict keys $libraries]"
    }
    return [dict get $libraries $name]
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name; the corners are [dict keys $corners]"
    }
    return [dict get $corners $name]
}

# the corners of make lib and those of make corners
proc char::all_corners {library} {
    set setting [library $library]
    set corners [dict get $setting corners]
    if {[dict exists $setting more_corners]} {
        lappend corners {*}[dict get $setting more_corners]
    }
    return $corners
}

# the process whose slews, loads and holds a corner takes
proc char::grid {corner} {
    set conditions [corner $corner]
    if {[dict exists $conditions grid]} {
        return [dict get $conditions grid]
    }
    return [dict get $conditions process]
}

proc char::cell {library base} {
    set cells [dict get [library $library] cells]
    if {![dict exists $cells $base]} {
        error "$library has no characterised cell $base; it has [dict keys $cells]"
    }
    return [dict get $cells $base]
}

# the share of the supply that a slew spans, so a ramp lasts slew / span
proc char::span {} {
    variable thresholds
    return [expr {([dict get $thresholds slew_upper] - [dict get $thresholds slew_lower]) / 100.0}]
}

# n points from least to greatest, each the same factor above the last
proc char::geometric {least greatest count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [format %.7g [expr {$least * pow($greatest / $least, double($i) / ($count - 1))}]]
    }
    return $values
}

# a cell's own count of points where its tables bend sharply, else the library's
proc char::count {library base} {
    variable points
    set cell [cell $library $base]
    if {[dict exists $cell points]} {
        return [dict get $cell points]
    }
    return $points
}

proc char::slews {library base corner} {
    variable least_slew
    variable greatest_slew
    set process [grid $corner]
    return [geometric $least_slew [dict get $greatest_slew $process] [count $library $base]]
}

# an empty list for a cell with no arcs
proc char::loads {library base corner} {
    variable least_load
    set cell [cell $library $base]
    if {![dict exists $cell loads]} {
        return {}
    }
    set process [grid $corner]
    return [geometric $least_load [dict get $cell loads $process] [count $library $base]]
}

proc char::expand {pattern library base} {
    set prefix [dict get [library $library] prefix]
    return [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {{cell}} $prefix$base {{base}} $base] $pattern]
}

# tclsh char/library.tcl prefix|cells|model|corners|more_corners|without_liberty LIBRARY, for the Makefile
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv what name
    if {[catch {char::library $name} library]} {
        puts stderr "char/library.tcl: $library"
        exit 1
    }
    switch -- $what {
        prefix { puts [dict get $library prefix] }
        cells { puts [dict keys [dict get $library cells]] }
        model { puts [expr {[dict exists $library model] ? [dict get $library model] : ""}] }
        corners { puts [dict get $library corners] }
        more_corners { puts [expr {[dict exists $library more_corners] ? [dict get $library more_corners] : ""}] }
        without_liberty { puts [dict get $library without_liberty] }
        default {
            puts stderr "usage: tclsh char/library.tcl prefix|cells|model|corners|more_corners|without_liberty LIBRARY"
            exit 2
        }
    }
}
