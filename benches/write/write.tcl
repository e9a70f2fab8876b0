set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Only the corner table, the netlist and Liberty readers and the kit's model
# section are taken from char/, so that the bench stays independent of the
# characteriser's decks.
foreach part {library measure liberty deck} {
    source [file join $root char $part.tcl]
}
source [file join $root benches ngspice.tcl]

namespace eval write {
    variable cell uxret_hv__dicelatch_1
    variable driver uxret_hv__inv_1
    variable netlists {
        uxret_hv__dicelatch_1 build/extracted/uxret_hv__dicelatch_1.spice
        uxret_hv__inv_1 build/extracted/uxret_hv__inv_1.spice
    }

    # thresholds in share of the supply
    variable middle 0.5
    variable lower 0.2
    variable upper 0.8

    # Q and Q_N must end this share of the supply from their rails
    variable rail_share 0.1

    # times in s: settling after every write, and the gap between edges
    # that the calibration runs keep on top of one input ramp
    variable settle 10e-9
    variable gap 1e-9
    variable start 0.2e-9

    # GATE's edges must land this close to their targets at its pin, in s,
    # within this many runs.
    variable tolerance 0.5e-12
    variable placements 5

    # A driver ramp that does not fit between two edges of its input is
    # made this share of the room, within this many calibration runs.
    # Where the delays of an input's two edges differ by more than the
    # room, the slew is cut by the back-off instead.
    variable fit 0.9
    variable back_off 0.25
    variable calibrations 5

    # bisection of the data edge, in s
    variable resolution 1e-12
    variable steps 24

    # transient steps in s, and the retries of a transient that stops short
    variable step 1e-12
    variable most 5.3e-12
    variable tries 3
    variable shrink 0.83

    variable edges {gate_rise gate_fall data_new data_return data_n_new data_n_return}
    variable slews {gate_rise gate_fall data_new data_return data_n_new}
}

# process, temperature and supply of a corner of the characteriser's table
proc write::conditions {corner} {
    set found [char::corner $corner]
    return [dict create process [dict get $found process] temp [dict get $found temp] vdd [expr {double([dict get $found vdd])}]]
}

# corner, conditions, Liberty, paths and folder of a run, from the
# arguments, or from signoff's environment when no corner is given
proc write::options {argv environment root} {
    set corner ""
    set liberty ""
    set given [bench::arguments $argv {--corner --liberty}]
    dict with given {}

    if {$corner ne ""} {
        set conditions [conditions $corner]
        set models {}
        set latch [file join $root [dict get $write::netlists $write::cell]]
        set folder [file join $root build write $corner]
    } elseif {[dict exists $environment SIGNOFF_CORNER]} {
        set setting [bench::signoff_setting $environment]
        dict with setting {}
        set latch $netlist
    } else {
        error usage
    }
    if {$liberty eq ""} {
        set liberty [file join $root lib uxret_hv__$corner.lib]
    }
    return [dict create corner $corner conditions $conditions models $models latch $latch \
        driver [file join $root [dict get $write::netlists $write::driver]] liberty $liberty folder $folder]
}

# the library group of a Liberty text, in the units and thresholds that the bench measures with
proc write::library {text source} {
    set groups [char::groups [char::parse_liberty $text $source] library]
    if {[llength $groups] != 1} {
        error "$source: [llength $groups] library groups, where one is needed"
    }
    set body [lindex $groups 0 3]

    if {[catch {char::attribute $body time_unit} unit] || $unit ne "1ns"} {
        error "$source: time_unit is not 1ns"
    }
    if {[catch {char::complex $body capacitive_load_unit} unit] || [llength $unit] != 2
        || ![char::number [lindex $unit 0]] || [lindex $unit 0] != 1 || [string tolower [lindex $unit 1]] ne "pf"} {
        error "$source: capacitive_load_unit is not (1, pf)"
    }

    # Liberty's defaults hold where an attribute is left out
    set wanted {slew_derate_from_library 1}
    foreach edge {rise fall} {
        lappend wanted slew_lower_threshold_pct_$edge [expr {$write::lower * 100}] \
            slew_upper_threshold_pct_$edge [expr {$write::upper * 100}] \
            input_threshold_pct_$edge [expr {$write::middle * 100}] \
            output_threshold_pct_$edge [expr {$write::middle * 100}]
    }
    foreach {name value} $wanted {
        if {![catch {char::attribute $body $name} found] && (![char::number $found] || $found != $value)} {
            error "$source: $name is $found where the bench measures at [expr {$value}]"
        }
    }
    return $body
}

# lu_table_template groups by name, each as its variables and indexes
proc write::templates {body source} {
    set templates {}
    foreach group [char::groups $body lu_table_template] {
        set variables {}
        set indexes {}
        foreach n {1 2 3} {
            if {[catch {char::attribute [lindex $group 3] variable_$n} variable]} {
                break
            }
            lappend variables $variable
            if {[catch {char::complex [lindex $group 3] index_$n} index]} {
                lappend indexes {}
            } else {
                lappend indexes [index_values $index "template [lindex $group 2 0] index_$n" $source]
            }
        }
        dict set templates [lindex $group 2 0] [dict create variables $variables indexes $indexes]
    }
    return $templates
}

# an index as numbers, increasing
proc write::index_values {arguments what source} {
    set values [lmap value [split [join $arguments ,] ,] {string trim $value}]
    set last ""
    foreach value $values {
        if {![char::number $value]} {
            error "$source: $what holds $value, not a number"
        }
        if {$last ne "" && $value <= $last} {
            error "$source: $what does not increase ([join $values {, }])"
        }
        set last $value
    }
    if {$values eq ""} {
        error "$source: $what is empty"
    }
    return $values
}

# A table group with the variable of each axis from its template, its
# indexes (the template's where the table gives none) and its values in
# order, the last index running fastest.
proc write::table {group templates what source} {
    set name [lindex $group 2 0]
    set body [lindex $group 3]
    if {$name eq "scalar"} {
        set variables {}
        set indexes {}
    } elseif {![dict exists $templates $name]} {
        error "$source: $what names the template $name, which the library does not define"
    } else {
        set variables [dict get $templates $name variables]
        set indexes {}
        set n 1
        foreach variable $variables fallback [dict get $templates $name indexes] {
            if {![catch {char::complex $body index_$n} index]} {
                lappend indexes [index_values $index "$what index_$n" $source]
            } elseif {$fallback ne ""} {
                lappend indexes $fallback
            } else {
                error "$source: $what has no index_$n, nor has its template $name"
            }
            incr n
        }
    }
    if {[catch {char::complex $body values} rows]} {
        error "$source: $what has no values"
    }
    set values [lmap value [split [join $rows ,] ,] {string trim $value}]
    foreach value $values {
        if {![char::number $value]} {
            error "$source: $what holds $value, not a number"
        }
    }
    set count 1
    foreach index $indexes {
        set count [expr {$count * [llength $index]}]
    }
    if {[llength $values] != $count} {
        error "$source: $what has [llength $values] values for its [join [lmap index $indexes {llength $index}] { by }] index points"
    }
    return [dict create what $what variables $variables indexes $indexes values $values]
}

# The table's value at a point, given as a dict of variable and value,
# linear between index points along every axis. A value outside an index
# is held at its end point, and the list of notes says so.
proc write::lookup {table point} {
    set brackets {}
    set notes {}
    foreach variable [dict get $table variables] index [dict get $table indexes] {
        if {![dict exists $point $variable]} {
            error "[dict get $table what] is indexed by $variable, which the bench does not set"
        }
        set x [dict get $point $variable]
        set first [lindex $index 0]
        set last [lindex $index end]
        if {$x < $first} {
            lappend notes "[dict get $table what]: $variable [format %.4g $x] lies below the table's $first, so the end point is taken"
            set x $first
        } elseif {$x > $last} {
            lappend notes "[dict get $table what]: $variable [format %.4g $x] lies above the table's $last, so the end point is taken"
            set x $last
        }
        set i 0
        while {$i < [llength $index] - 2 && $x > [lindex $index $i+1]} {
            incr i
        }
        if {[llength $index] == 1} {
            lappend brackets [list 0 0.0 1]
        } else {
            set low [lindex $index $i]
            set high [lindex $index $i+1]
            lappend brackets [list $i [expr {($x - $low) / double($high - $low)}] [llength $index]]
        }
    }

    # weighted sum over the corners of the bracketing cell
    set values [dict get $table values]
    set total 0.0
    set axes [llength $brackets]
    for {set corner 0} {$corner < (1 << $axes)} {incr corner} {
        set weight 1.0
        set position 0
        for {set axis 0} {$axis < $axes} {incr axis} {
            lassign [lindex $brackets $axis] i fraction size
            set upper [expr {($corner >> ($axes - 1 - $axis)) & 1}]
            if {$upper && $size == 1} {
                set weight 0.0
            }
            set weight [expr {$weight * ($upper ? $fraction : 1.0 - $fraction)}]
            set position [expr {$position * $size + $i + $upper}]
        }
        if {$weight != 0.0} {
            set total [expr {$total + $weight * [lindex $values $position]}]
        }
    }
    return [list $total $notes]
}

# the pin group of a cell
proc write::pin {cell name source} {
    set pins [char::groups [lindex $cell 3] pin $name]
    if {[llength $pins] != 1} {
        error "$source: $write::cell has no pin $name"
    }
    return [lindex $pins 0 3]
}

# the timing group of a pin with the given related pin and type
proc write::timing {pin name related type source} {
    set found {}
    foreach group [char::groups $pin timing] {
        set body [lindex $group 3]
        if {![catch {char::attribute $body related_pin} value] && $value eq $related
            && ![catch {char::attribute $body timing_type} value] && $value eq $type} {
            lappend found $body
        }
    }
    if {[llength $found] != 1} {
        error "$source: pin $name of $write::cell has [llength $found] $type groups related to $related, where one is needed"
    }
    return [lindex $found 0]
}

proc write::constraint {timing kind what templates source} {
    set groups [char::groups $timing $kind]
    if {[llength $groups] != 1} {
        error "$source: $write::cell has no $what"
    }
    return [table [lindex $groups 0] $templates $what $source]
}

# The tables and loads of the latch. The setup of a write of 1 is that
# of D rising, and its hold is that of D falling back after GATE falls.
proc write::latch {text source} {
    variable cell
    set body [library $text $source]
    set templates [templates $body $source]
    set cells [char::groups $body cell $cell]
    if {[llength $cells] != 1} {
        error "$source: no cell $cell"
    }
    set group [lindex $cells 0]

    set loads {}
    foreach output {Q Q_N} {
        if {[catch {char::attribute [pin $group $output $source] max_capacitance} load] || ![char::number $load] || $load <= 0} {
            error "$source: pin $output of $cell has no max_capacitance"
        }
        dict set loads $output $load
    }

    set data [pin $group D $source]
    set tables {}
    foreach type {setup_falling hold_falling} {
        set timing [timing $data D GATE $type $source]
        if {[catch {char::attribute $timing related_output_pin} output]} {
            set output ""
        } elseif {$output ni {Q Q_N}} {
            error "$source: the $type group of pin D names related_output_pin $output"
        }
        foreach kind {rise_constraint fall_constraint} edge {rise fall} {
            set table [constraint $timing $kind "$type $kind of pin D" $templates $source]
            if {"related_out_total_output_net_capacitance" in [dict get $table variables] && $output eq ""} {
                error "$source: the $type group of pin D is indexed by output load but names no related_output_pin"
            }
            dict set table output $output
            dict set tables $type $edge $table
        }
    }
    set timing [timing [pin $group GATE $source] GATE GATE min_pulse_width $source]
    set pulse [constraint $timing rise_constraint "min_pulse_width rise_constraint of pin GATE" $templates $source]
    dict set pulse output Q

    # the driver and the latch as static timing sees a write through them
    if {[catch {char::attribute $data capacitance} capacitance] || ![char::number $capacitance]} {
        error "$source: pin D of $cell has no capacitance"
    }
    set timing [timing [pin $group Q $source] Q D combinational $source]
    set through [constraint $timing cell_rise "cell_rise of Q from D" $templates $source]
    set drivers [char::groups $body cell $write::driver]
    if {[llength $drivers] != 1} {
        error "$source: no cell $write::driver"
    }
    set timing [timing [pin [lindex $drivers 0] Y $source] Y A combinational $source]
    set driver {}
    foreach kind {cell_rise rise_transition} {
        dict set driver $kind [constraint $timing $kind "$kind of $write::driver" $templates $source]
    }

    # the greatest input transition of any of the latch's constraint tables
    set slews {}
    foreach table [concat [dict values [dict get $tables setup_falling]] [dict values [dict get $tables hold_falling]] [list $pulse]] {
        foreach variable [dict get $table variables] index [dict get $table indexes] {
            if {[string match *_transition $variable]} {
                lappend slews [lindex $index end]
            }
        }
    }
    if {$slews eq ""} {
        error "$source: no constraint table of $cell is indexed by a transition"
    }

    set nominal {}
    foreach {key name} {vdd nom_voltage temp nom_temperature} {
        if {![catch {char::attribute $body $name} value]} {
            if {![char::number $value]} {
                error "$source: $name is $value, not a number"
            }
            dict set nominal $key $value
        }
    }
    return [dict create loads $loads tables $tables pulse $pulse nominal $nominal \
        greatest_slew [tcl::mathfunc::max {*}$slews] capacitance $capacitance through $through driver $driver]
}

# The Liberty must be of the corner simulated, where it states its
# supply and temperature.
proc write::check_corner {latch conditions source} {
    dict for {key value} [dict get $latch nominal] {
        if {abs($value - [dict get $conditions $key]) > 1e-6} {
            error "$source: the library's nominal [dict get {vdd supply temp temperature} $key] is $value, where the corner's is [dict get $conditions $key]"
        }
    }
}

# The setup, hold and pulse width of one write, in s, looked up at the
# measured slews in s. The data edge is the edge to the written value.
proc write::constraints {latch value gate_rise gate_fall data_new data_return} {
    set new [expr {$value ? "rise" : "fall"}]
    set back [expr {$value ? "fall" : "rise"}]
    set notes {}
    set figures {}
    foreach {name table constrained} [list \
        setup [dict get $latch tables setup_falling $new] $data_new \
        hold [dict get $latch tables hold_falling $back] $data_return \
        pulse [dict get $latch pulse] {}] {
        set related [expr {$name eq "pulse" ? $gate_rise : $gate_fall}]
        set point [dict create related_pin_transition [expr {$related * 1e9}] \
            related_out_total_output_net_capacitance [dict get $latch loads [dict get $table output]]]
        if {$constrained ne ""} {
            dict set point constrained_pin_transition [expr {$constrained * 1e9}]
        }
        lassign [lookup $table $point] figure found
        dict set figures $name [expr {$figure * 1e-9}]
        lappend notes {*}$found
    }
    return [list $figures $notes]
}

# an instance line with its nodes given by port name
proc write::instance {instance path name nodes} {
    set line $instance
    foreach port [char::subckt_ports $path $name] {
        if {![dict exists $nodes $port]} {
            error "$path: $name has the port $port, which the bench does not drive"
        }
        append line " [dict get $nodes $port]"
    }
    return "$line $name"
}

proc write::seconds {value} {
    format %.9e $value
}

# The alter lines that set every input of one waveform. A waveform holds
# the 50 % times of each driver input's edges, the old level of D at its
# pin and the ramp. Each input is a chain of sources, one a ramp.
proc write::alter_lines {wave vdd} {
    set ramp [dict get $wave ramp]
    set old [dict get $wave old]
    set step [expr {$old ? $vdd : -$vdd}]
    set lines {}
    foreach {source first second} {vgate_pre gate_pre_rise gate_pre_fall vgate_test gate_rise gate_fall} {
        set width [expr {[dict get $wave $second] - [dict get $wave $first] - $ramp}]
        if {$width < 0} {
            error "the ramps of GATE's driver input overlap"
        }
        lappend lines "alter @$source\[pulse\] = \[ 0 [expr {-$vdd}] [seconds [expr {[dict get $wave $first] - $ramp / 2}]]\
            [seconds $ramp] [seconds $ramp] [seconds $width] 2e-6 \]"
    }
    foreach {source name amplitude} [list vdata_new data_new $step vdata_return data_return [expr {-$step}] \
        vdata_n_new data_n_new [expr {-$step}] vdata_n_return data_n_return $step] {
        lappend lines "alter @$source\[pulse\] = \[ 0 $amplitude [seconds [expr {[dict get $wave $name] - $ramp / 2}]]\
            [seconds $ramp] [seconds $ramp] 1e-6 2e-6 \]"
    }
    foreach {source level} [list vdata_base [expr {$old ? 0 : $vdd}] vdata_n_base [expr {$old ? $vdd : 0}]] {
        lappend lines "alter @$source\[pulse\] = \[ $level $level 0 1n 1n 1e-6 2e-6 \]"
    }
    return $lines
}

# The measures of one transient, one echo line a figure, with times in
# ps from the waveform's reference (GATE falling at its pin) and slews
# where asked. The new edge of D is its first after the check, the
# return edge its last.
proc write::measure_lines {wave vdd label slews} {
    variable middle
    variable lower
    variable upper
    set check [seconds [dict get $wave check]]
    set new [expr {[dict get $wave old] ? "fall" : "rise"}]
    set back [expr {[dict get $wave old] ? "rise" : "fall"}]

    set lines {}
    foreach {name node edge which} [list gate_rise gate rise "rise=1 td=$check" gate_fall gate fall "fall=LAST" \
        data_new d $new "$new=1 td=$check" data_return d $back "$back=LAST" \
        data_n_new d_n $back "$back=1 td=$check" data_n_return d_n $new "$new=LAST"] {
        lappend lines "meas tran $name when v($node)=[expr {$middle * $vdd}] $which" \
            "let ${name}_ps = ($name - [seconds [dict get $wave reference]]) * 1e12" \
            "echo \"write edge $label $name \$&${name}_ps\""
        if {$slews && $name in $write::slews} {
            set from [expr {($edge eq "rise" ? $lower : $upper) * $vdd}]
            set to [expr {($edge eq "rise" ? $upper : $lower) * $vdd}]
            lappend lines "meas tran ${name}_slew trig v($node) val=$from $which targ v($node) val=$to $which" \
                "let ${name}_slew_ps = ${name}_slew * 1e12" \
                "echo \"write slew $label $name \$&${name}_slew_ps\""
        }
    }
    lappend lines "meas tran q_start find v(q) at=$check" "meas tran q_n_start find v(q_n) at=$check" \
        "let q_end = v(q)\[length(v(q)) - 1\]" "let q_n_end = v(q_n)\[length(v(q_n)) - 1\]" \
        "let t_end = (time\[length(time) - 1\] - [seconds [dict get $wave stop]]) * 1e12" \
        "echo \"write state $label \$&q_start \$&q_n_start \$&q_end \$&q_n_end \$&t_end\""
    return $lines
}

proc write::pass_line {wave vdd} {
    set share [expr {$write::rail_share * $vdd}]
    set q [expr {[dict get $wave old] ? 0 : $vdd}]
    set q_n [expr {[dict get $wave old] ? $vdd : 0}]
    return "let pass = abs(q_end - $q) lt $share & abs(q_n_end - $q_n) lt $share"
}

# A transient, run again with a smaller greatest step where it stops
# short. ngspice can stop with its time step too small where it lands a
# rounding error before the corner of a source ramp. The last try's
# plot is kept, so that a transient short of its end is seen.
proc write::tran_lines {wave} {
    set stop [seconds [dict get $wave stop]]
    set tran "tran [seconds $write::step] $stop 0 \$&most"
    return [list "let most = [seconds $write::most]" "let tries = 1" $tran \
        "while time\[length(time) - 1\] lt $stop - 1e-13 & tries lt $write::tries" \
        "destroy all" "let most = most * $write::shrink" "let tries = tries + 1" $tran "end"]
}

# the deck's circuit, its inputs at rest until the alter lines set them
proc write::circuit {options loads title} {
    set vdd [dict get $options conditions vdd]
    set rest "pulse(0 0 0 1n 1n 1e-6 2e-6)"
    set lines [list "* $title" {*}[dict get $options models]]
    lappend lines ".include [dict get $options driver]" ".include [dict get $options latch]" "" \
        "vpwr vpwr 0 $vdd" "vgate_base gate_base 0 $vdd" \
        "vgate_pre gate_pre gate_base $rest" "vgate_test gate_input gate_pre $rest"
    foreach input {data data_n} {
        lappend lines "v${input}_base ${input}_base 0 $rest" "v${input}_new ${input}_new ${input}_base $rest" \
            "v${input}_return ${input}_input ${input}_new $rest"
    }
    set supplies {VGND 0 VNB 0 VPB vpwr VPWR vpwr}
    foreach {instance input output} {xgate_driver gate_input gate xdata_driver data_input d xdata_n_driver data_n_input d_n} {
        lappend lines [instance $instance [dict get $options driver] $write::driver [dict merge $supplies [dict create A $input Y $output]]]
    }
    lappend lines [instance xlatch [dict get $options latch] $write::cell [dict merge $supplies {D d D_N d_n GATE gate Q q Q_N q_n}]] \
        "cq q 0 [dict get $loads Q]p" "cq_n q_n 0 [dict get $loads Q_N]p" "" \
        ".control" "set num_threads=1"
    return $lines
}

# the calibration deck, each edge alone
proc write::calibration_deck {options loads waves} {
    set vdd [dict get $options conditions vdd]
    set lines [circuit $options $loads "DICE latch write bench, calibration at [dict get $options corner], written by benches/write/write.tcl"]
    dict for {value wave} $waves {
        lappend lines {*}[alter_lines $wave $vdd] {*}[tran_lines $wave] {*}[measure_lines $wave $vdd "$value calibration" 1] \
            "destroy all"
    }
    lappend lines "echo \"write done\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# One step of a search, with the new edge of D and D_N moved by the
# vector shift and their return edge kept. It leaves pass in the plot.
proc write::step_lines {wave vdd value kind} {
    set ramp [dict get $wave ramp]
    set step [expr {[dict get $wave old] ? $vdd : -$vdd}]
    set lines {}
    foreach {source name amplitude} [list vdata_new data_new $step vdata_n_new data_n_new [expr {-$step}]] {
        lappend lines "let start = [seconds [expr {[dict get $wave $name] - $ramp / 2}]] + shift" \
            "alter @$source\[pulse\] = \[ 0 $amplitude \$&start [seconds $ramp] [seconds $ramp] 1e-6 2e-6 \]"
    }
    lappend lines {*}[tran_lines $wave] \
        "let q_end = v(q)\[length(v(q)) - 1\]" "let q_n_end = v(q_n)\[length(v(q_n)) - 1\]" \
        "let t_end = (time\[length(time) - 1\] - [seconds [dict get $wave stop]]) * 1e12" \
        [pass_line $wave $vdd] "let shift_ps = shift * 1e12" \
        "echo \"write step $value $kind \$&shift_ps \$&pass \$&t_end\""
    return $lines
}

# The write deck: each write at its placement and, where asked, the
# bisection of its data edge between the nominal write and the end of
# the bracket on the other side. The bisection runs only where that end
# lands or fails opposite to the nominal write.
proc write::write_deck {options loads waves search} {
    variable resolution
    variable steps
    set vdd [dict get $options conditions vdd]
    set lines [circuit $options $loads "DICE latch write bench at [dict get $options corner], written by benches/write/write.tcl"]
    dict for {value wave} $waves {
        lappend lines {*}[alter_lines $wave $vdd] {*}[tran_lines $wave] {*}[measure_lines $wave $vdd "$value nominal" 0] \
            [pass_line $wave $vdd] \
            "echo \"write step $value nominal 0 \$&pass \$&t_end\"" \
            "if pass" "destroy all" "let nominal = 1" "else" "destroy all" "let nominal = 0" "end"
        if {!$search} {
            continue
        }
        lappend lines "if nominal" "let low = 0" "let high = [seconds [dict get $wave latest]]" "let shift = high" \
            "else" "let low = [seconds [dict get $wave earliest]]" "let high = 0" "let shift = low" "end" \
            {*}[step_lines $wave $vdd $value end] \
            "if pass" "destroy all" "let closed = 1 - nominal" "else" "destroy all" "let closed = nominal" "end" \
            "if closed" "let count = 0" "while count lt $steps" \
            "if high - low lt [seconds $resolution]" "break" "end" \
            "let shift = (low + high) / 2" {*}[step_lines $wave $vdd $value search] \
            "if pass" "destroy all" "let low = shift" "else" "destroy all" "let high = shift" "end" \
            "let count = count + 1" "end" \
            "let low_ps = low * 1e12" "let high_ps = high * 1e12" \
            "if high - low lt [seconds $resolution]" "echo \"write search $value \$&low_ps \$&high_ps \$&count\"" \
            "else" "echo \"write limit $value \$&count\"" "end" "end"
    }
    lappend lines "echo \"write done\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The write of 1 with GATE held high, timed from D's driver input to Q.
# Both inputs ramp at 1 ns from the levels of a stored 0.
proc write::through_deck {options loads slew} {
    set vdd [dict get $options conditions vdd]
    set ramp [expr {$slew / ($write::upper - $write::lower)}]
    set begin [seconds [expr {1e-9 - $ramp / 2}]]
    set half [expr {$write::middle * $vdd}]
    set stop [seconds [expr {1e-9 + $ramp + $write::settle}]]
    set lines [circuit $options $loads "DICE latch write through its drivers at [dict get $options corner], written by benches/write/write.tcl"]
    lappend lines "alter @vgate_pre\[pulse\] = \[ [expr {-$vdd}] [expr {-$vdd}] 0 1n 1n 1e-6 2e-6 \]" \
        "alter @vdata_base\[pulse\] = \[ $vdd $vdd 0 1n 1n 1e-6 2e-6 \]" \
        "alter @vdata_new\[pulse\] = \[ 0 [expr {-$vdd}] $begin [seconds $ramp] [seconds $ramp] 1e-6 2e-6 \]" \
        "alter @vdata_n_new\[pulse\] = \[ 0 $vdd $begin [seconds $ramp] [seconds $ramp] 1e-6 2e-6 \]" \
        "tran [seconds $write::step] $stop 0 [seconds $write::most]" \
        "meas tran through trig v(data_input) val=$half fall=1 targ v(q) val=$half rise=1" \
        "let through_ps = through * 1e12" "echo \"write delay 1 \$&through_ps\"" \
        "echo \"write done\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# What static timing sums for the same write, in s: the driver's cell_rise
# at the latch's D capacitance, then the latch's D to Q cell_rise at the
# driver's rise_transition and the load on Q.
proc write::liberty_delay {latch slew} {
    set load [dict get $latch capacitance]
    set point [dict create input_net_transition [expr {$slew * 1e9}] total_output_net_capacitance $load]
    lassign [lookup [dict get $latch driver cell_rise] $point] driver notes
    lassign [lookup [dict get $latch driver rise_transition] $point] transition found
    lappend notes {*}$found
    set point [dict create input_net_transition $transition total_output_net_capacitance [dict get $latch loads Q]]
    lassign [lookup [dict get $latch through] $point] through found
    lappend notes {*}$found
    return [list [expr {($driver + $through) * 1e-9}] $notes]
}

# one ngspice run in its own folder, as {OUTPUT PATH}
proc write::run {folder name deck} {
    set path [file join $folder $name]
    list [bench::run $path $deck] [file join $path ngspice.out]
}

# The bench's lines of one ngspice output as a dict by kind and label.
# A line that a failed measure left short is kept under missing, and is
# an error only when its figure is asked for. The output must end with
# its done line. Steps are kept in order.
proc write::read_output {text} {
    set fields {edge {3 1} slew {3 1} state {2 5} delay {1 1} step {2 3} search {1 3} limit {1 1}}
    set found {}
    foreach line [bench::read_lines $text write $fields] {
        lassign $line kind label values whole number
        if {!$whole} {
            dict set found missing [list $kind {*}$label] [bench::short_line $kind $label $values $fields $number]
        } elseif {$kind eq "step"} {
            dict lappend found step [list {*}$label {*}$values]
        } else {
            dict set found $kind $label $values
        }
    }
    return $found
}

# a figure of a read output, or an error that names it
proc write::figure {output kind label} {
    if {[dict exists $output $kind $label]} {
        return [dict get $output $kind $label]
    }
    if {[dict exists $output missing [list $kind {*}$label]]} {
        error [dict get $output missing [list $kind {*}$label]]
    }
    error "no $kind line for [join $label] in ngspice's output"
}

# the steps of one data value's search, each {KIND SHIFT PASS END}
proc write::steps {output value} {
    set found {}
    if {[dict exists $output step]} {
        foreach step [dict get $output step] {
            if {[lindex $step 0] == $value} {
                lappend found [lrange $step 1 end]
            }
        }
    }
    return $found
}

# Every transient must have reached its stop time, and each write must
# have started from the opposite stored state.
proc write::check_state {output label vdd old} {
    lassign [figure $output state $label] q q_n q_end q_n_end t_end
    if {abs($t_end) > 1.0} {
        error "the transient of [join $label] stopped [format %.1f [expr {-$t_end}]] ps short of its end"
    }
    set share [expr {$write::rail_share * $vdd}]
    if {abs($q - ($old ? $vdd : 0)) > $share || abs($q_n - ($old ? 0 : $vdd)) > $share} {
        error "the latch holds Q at $q V and Q_N at $q_n V before the write of [join $label], not the opposite state"
    }
}

# a crossing from the reference, or a slew, of one edge of a transient, in s
proc write::edge {output kind label name} {
    expr {[figure $output $kind [list {*}$label $name]] * 1e-12}
}

# The margin of one data value in s: how much later than the Liberty's
# setup its data edge was placed in the latest write of the search that
# still landed, from the steps of the search. It is empty where the
# earliest data edge fails too, because then the pulse width or the hold
# alone loses the write.
proc write::margin {output value} {
    if {[dict exists $output limit $value]} {
        error "the search of the write of $value ran out of its $write::steps steps before its bracket closed"
    }
    set found {}
    foreach step [steps $output $value] {
        lassign $step kind shift pass end
        if {abs($end) > 1.0} {
            error "the $kind transient of the write of $value at a shift of $shift ps stopped short of its end"
        }
        dict lappend found $kind [list $shift $pass]
    }
    foreach kind {nominal end} {
        if {![dict exists $found $kind] || [llength [dict get $found $kind]] != 1} {
            error "the search of the write of $value has no single $kind step in ngspice's output"
        }
    }
    lassign [lindex [dict get $found nominal] 0] shift nominal
    lassign [lindex [dict get $found end] 0] shift end
    if {$nominal == $end && !$end} {
        return ""
    } elseif {$nominal == $end} {
        error "the bracket of the write of $value does not close: the nominal write and the end at [format %.0f $shift] ps both land"
    }
    if {![dict exists $output search $value]} {
        error "no search line for the write of $value in ngspice's output"
    }
    lassign [dict get $output search $value] low high count

    # the ends found must land and fail as their side of the bracket says
    set all [concat {*}[dict values $found]]
    foreach {shift wanted} [list $low 1 $high 0] {
        set seen ""
        foreach step $all {
            if {abs([lindex $step 0] - $shift) < 1e-3} {
                set seen [lindex $step 1]
            }
        }
        if {$seen eq "" || $seen != $wanted} {
            error "the search of the write of $value ended with [format %.1f $shift] ps as its [expr {$wanted ? "landing" : "failing"}] end, which no step of it shows"
        }
    }
    return [expr {$low * 1e-12}]
}

# the least of the margins by data value, as {VALUE MARGIN}
proc write::least {margins} {
    set best ""
    dict for {value margin} $margins {
        if {$best eq "" || $margin < [lindex $best 1]} {
            set best [list $value $margin]
        }
    }
    return $best
}

# The times of the edges at the latch pins, in s: a write at the
# Liberty's figures, or a calibration with every edge alone and D
# before GATE rises.
proc write::targets {order reference figures} {
    dict with figures {}
    if {$order eq "write"} {
        return [dict create gate_rise [expr {$reference - $pulse}] gate_fall $reference \
            data_new [expr {$reference - $setup}] data_return [expr {$reference + $hold}] \
            data_n_new [expr {$reference - $setup}] data_n_return [expr {$reference + $hold}]]
    }
    set times {}
    set time [expr {$reference - 2 * $space}]
    foreach name {data_new gate_rise gate_fall data_return} {
        dict set times $name $time
        set time [expr {$time + $space}]
    }
    dict set times data_n_new [dict get $times data_new]
    dict set times data_n_return [dict get $times data_return]
    return $times
}

# the quiet time after the preceding write, in s, when the stored state is checked
proc write::check_time {ramp} {
    expr {$write::start + $ramp + 2 * $write::settle}
}

# A waveform from the times at the pins and each driver's delay. The
# preceding write holds GATE high for one settling time with D at its
# old level. The bracket of the search runs from the data edge's input
# ramp starting just after the check (earliest) to its cancelling the
# return edge (latest).
proc write::waveform {old ramp times delays} {
    variable settle
    variable start
    set wave [dict create old $old ramp $ramp gate_pre_rise [expr {$start + $ramp / 2}] \
        gate_pre_fall [expr {$start + $ramp / 2 + $settle}] check [check_time $ramp] \
        reference [dict get $times gate_fall]]
    dict for {name time} $times {
        dict set wave $name [expr {$time - [dict get $delays $name]}]
    }
    dict set wave stop [expr {[tcl::mathfunc::max {*}[dict values $times]] + $ramp + $settle}]
    dict set wave earliest [expr {[dict get $wave check] + $write::gap + $ramp / 2 - [dict get $wave data_new]}]
    dict set wave latest [expr {[dict get $wave data_return] - [dict get $wave data_new]}]
    return $wave
}

# the shortest room between the two edges of any driver input, in s
proc write::room {wave} {
    set rooms {}
    foreach {first second} {gate_rise gate_fall data_new data_return data_n_new data_n_return} {
        lappend rooms [expr {[dict get $wave $second] - [dict get $wave $first]}]
    }
    return [tcl::mathfunc::min {*}$rooms]
}

proc write::ps {value} {
    format %.1f [expr {$value * 1e12}]
}

# The calibration runs, until the driver ramps fit between the edges of
# their inputs, as {SLEW WRITES NOTES}. Each write holds the Liberty's
# figures at the slews measured, and the slews and delays of its edges.
proc write::calibrate {options latch} {
    variable gap
    variable fit
    set vdd [dict get $options conditions vdd]
    set greatest [expr {[dict get $latch greatest_slew] * 1e-9}]
    set slew $greatest
    set span [expr {$write::upper - $write::lower}]
    set zero {}
    foreach name $write::edges {
        dict set zero $name 0.0
    }

    for {set count 1} {$count <= $write::calibrations} {incr count} {
        set ramp [expr {$slew / $span}]
        set space [expr {$ramp + $gap}]
        set reference [expr {[check_time $ramp] + 3 * $space}]
        set waves {}
        foreach value {1 0} {
            dict set waves $value [waveform [expr {!$value}] $ramp [targets calibration $reference [dict create space $space]] $zero]
        }
        lassign [run [dict get $options folder] calibration_$count [calibration_deck $options [dict get $latch loads] $waves]] text path
        if {[catch {read_output $text} output]} {
            error "$output (in $path)"
        }

        set writes {}
        set notes {}
        set rooms {}
        dict for {value wave} $waves {
            if {[catch {
                check_state $output [list $value calibration] $vdd [dict get $wave old]
                set slews {}
                set delays {}
                foreach name $write::edges {
                    dict set delays $name [expr {[edge $output edge [list $value calibration] $name] + [dict get $wave reference] - [dict get $wave $name]}]
                    if {$name in $write::slews} {
                        dict set slews $name [edge $output slew [list $value calibration] $name]
                    }
                }
            } problem]} {
                error "$problem (in $path)"
            }
            lassign [constraints $latch $value [dict get $slews gate_rise] [dict get $slews gate_fall] \
                [dict get $slews data_new] [dict get $slews data_return]] limits found
            lappend notes {*}$found
            if {[dict get $limits pulse] <= 0} {
                error "the Liberty's pulse width for the write of $value is not positive"
            }
            if {[dict get $limits setup] + [dict get $limits hold] <= 0} {
                error "the Liberty's setup plus hold for the write of $value is not positive, so D has no time at its new level"
            }
            dict set writes $value [dict create limits $limits slews $slews delays $delays]
            lappend rooms [room [waveform 0 $ramp [targets write 0.0 $limits] $delays]]
        }
        set shortest [tcl::mathfunc::min {*}$rooms]
        if {$shortest >= $ramp} {
            if {$slew < $greatest} {
                lappend notes "the driver inputs ramp with a slew of [ps $slew] ps, not the Liberty's greatest of [ps $greatest] ps, so that each input's ramp ends before that input switches back"
            }
            return [list $slew $writes $notes]
        }
        if {$shortest <= 0} {
            set slew [expr {$slew * $write::back_off}]
        } else {
            set slew [expr {$fit * $shortest * $span}]
        }
    }
    error "the driver ramps did not fit between the edges of their inputs within $write::calibrations calibration runs, the last at a slew of [ps $slew] ps"
}

# The write runs. Each moves GATE's edges by how far they missed their
# targets in the last, until both land within the tolerance, and the
# run after that adds the searches. D's edges keep the placement from
# the calibration. Returns that run's output, its waveforms, its path
# and the notes on where D crossed.
proc write::place {options latch slew writes} {
    variable gap
    set vdd [dict get $options conditions vdd]
    set ramp [expr {$slew / ($write::upper - $write::lower)}]
    set space [expr {$ramp + $gap}]
    set delays {}
    set times {}
    dict for {value write} $writes {
        dict set delays $value [dict get $write delays]
        set limits [dict get $write limits]
        set reference [expr {[check_time $ramp] + 2 * $space + $gap + max([dict get $limits pulse], [dict get $limits setup])}]
        dict set times $value [targets write $reference $limits]
    }

    set search 0
    set count 0
    while 1 {
        if {!$search} {
            incr count
            set waves {}
            dict for {value write} $writes {
                set wave [waveform [expr {!$value}] $ramp [dict get $times $value] [dict get $delays $value]]
                if {[room $wave] < $ramp} {
                    error "after placement the ramps of a driver input overlap, by [ps [expr {$ramp - [room $wave]}]] ps"
                }
                dict set waves $value $wave
            }
        }
        set name [expr {$search ? "write" : "place_$count"}]
        lassign [run [dict get $options folder] $name [write_deck $options [dict get $latch loads] $waves $search]] text path
        if {[catch {read_output $text} output]} {
            error "$output (in $path)"
        }
        set worst 0.0
        dict for {value wave} $waves {
            if {[catch {
                check_state $output [list $value nominal] $vdd [dict get $wave old]
                foreach name {gate_rise gate_fall} {
                    set miss [expr {[edge $output edge [list $value nominal] $name] + [dict get $wave reference] - [dict get $times $value $name]}]
                    set worst [expr {max($worst, abs($miss))}]
                    dict set delays $value $name [expr {[dict get $delays $value $name] + $miss}]
                }
            } problem]} {
                error "$problem (in $path)"
            }
        }
        if {$search} {
            if {$worst > $write::tolerance} {
                error "the searching run placed an edge of GATE [ps $worst] ps from its target, where the run before it placed both within [ps $write::tolerance] ps (in $path)"
            }
            break
        }
        if {$worst <= $write::tolerance} {
            set search 1
        } elseif {$count >= $write::placements} {
            error "the edges of GATE are still [format %.2f [expr {$worst * 1e12}]] ps from their targets after $write::placements runs"
        }
    }

    # D is placed as its driver delays it with GATE low, which static
    # timing takes too, so an open latch that holds D back shows here
    set notes {}
    dict for {value wave} $waves {
        foreach name {data_new data_n_new} {
            set target [expr {[dict get $times $value $name] - [dict get $wave reference]}]
            if {[catch {edge $output edge [list $value nominal] $name} crossed]} {
                lappend notes "write of $value: [string map {data_n_new D_N data_new D} $name] does not cross 50 % at its pin after its new edge"
            } elseif {abs($crossed - $target) > $write::tolerance} {
                set sense [expr {$crossed > $target ? "later" : "earlier"}]
                lappend notes "write of $value: [string map {data_n_new D_N data_new D} $name] crossed 50 % at its pin [ps [expr {abs($crossed - $target)}]] ps $sense than placed"
            }
        }
    }
    return [list $output $waves $path $notes]
}

# Prints every figure that the runs gave, and then fails if any is missing.
proc write::bench {options} {
    set liberty [dict get $options liberty]
    set latch [latch [bench::read_text $liberty "the Liberty"] $liberty]
    check_corner $latch [dict get $options conditions] $liberty
    if {[dict get $options models] eq ""} {
        set conditions [dict get $options conditions]
        dict set options models [list {*}[char::model_lines [dict get $conditions process]] \
            ".option seed=1" ".temp [dict get $conditions temp]"]
    }
    file mkdir [dict get $options folder]

    lassign [calibrate $options $latch] slew writes notes
    lassign [place $options $latch $slew $writes] output waves path placed
    foreach note [concat $notes $placed] {
        puts "note: $note"
    }

    set problems {}
    set fails 0
    foreach value {1 0} {
        set nominal [lsearch -exact -inline -index 0 [steps $output $value] nominal]
        if {$nominal eq ""} {
            error "no nominal write of $value in $path"
        }
        if {![lindex $nominal 2]} {
            incr fails
        }
    }
    puts "fails = $fails"

    set margins {}
    foreach value {1 0} {
        if {[catch {margin $output $value} margin]} {
            lappend problems $margin
        } elseif {$margin eq ""} {
            set end [lindex [lsearch -exact -inline -index 0 [steps $output $value] end] 1]
            puts "note: the write of $value is lost with its data edge up to [format %.0f [expr {-$end}]] ps earlier than the Liberty's setup, so the Liberty's pulse width and hold alone lose it and it has no margin"
        } else {
            dict set margins $value $margin
        }
    }
    if {[dict size $margins] == 2} {
        puts "margin_ps = [format %.0f [expr {[lindex [least $margins] 1] * 1e12}]]"
    }
    dict for {value margin} $margins {
        puts "margin_${value}_ps = [format %.0f [expr {$margin * 1e12}]]"
    }
    lassign [run [dict get $options folder] through [through_deck $options [dict get $latch loads] $slew]] text through
    set delay [expr {[figure [read_output $text] delay 1] * 1e-12}]
    lassign [liberty_delay $latch $slew] listed notes
    foreach note $notes {
        puts "note: $note"
    }
    puts "delay_ps = [ps $delay]"
    puts "liberty_delay_ps = [ps $listed]"
    puts "delay_ratio = [format %.3f [expr {$delay / $listed}]]"

    foreach name {setup hold pulse} {
        foreach value {1 0} {
            puts "${name}_${value}_ps = [ps [dict get $writes $value limits $name]]"
        }
    }
    foreach name $write::slews {
        foreach value {1 0} {
            puts "slew_${name}_${value}_ps = [ps [dict get $writes $value slews $name]]"
        }
    }
    puts "driver_slew_ps = [ps $slew]"
    foreach pin {Q Q_N} {
        puts "load_[string tolower $pin]_pf = [dict get $latch loads $pin]"
    }
    if {$problems ne ""} {
        error "[join $problems {; }] (in $path)"
    }
    return 0
}

proc write::main {argv} {
    bench::main benches/write/write.tcl {[--corner CORNER] [--liberty PATH]} write::options write::bench $argv $::root
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [write::main $argv]
}
