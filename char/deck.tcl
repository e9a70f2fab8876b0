namespace eval char {
    # supply ports and the node each is tied to
    variable supplies {VPWR vdd VPB vdd VGND 0 VNB 0}

    # the edges start here, in ns, from settled inputs
    variable start 0.5
}

# ports of the .subckt of one cell in an extracted netlist
proc char::subckt_ports {path name} {
    if {[catch {open $path} handle]} {
        error "$path: no extracted netlist"
    }
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            return [lrange $words 2 end]
        }
    }
    error "$path: no .subckt $name"
}

# what the deck writer, the reader and the Liberty writer know of a cell
proc char::describe {library base corner {netlist ""}} {
    variable supplies
    set setting [library $library]
    set conditions [corner $corner]
    if {$corner ni [all_corners $library]} {
        error "$library is not characterised at $corner; its corners are [all_corners $library]"
    }
    set cell [cell $library $base]
    set name [dict get $setting prefix]$base
    if {$netlist eq ""} {
        set netlist build/extracted/$name.spice
    }
    if {[dict exists $cell latch]} {
        return [latch_describe $library $base $corner $netlist]
    }

    if {[dict exists $cell functions]} {
        set functions [dict get $cell functions]
    } else {
        set functions [verilog_functions [expand [dict get $setting model] $library $base]]
    }
    set ports [subckt_ports $netlist $name]
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            continue
        } elseif {[dict exists $functions $port]} {
            lappend outputs $port
        } elseif {$port in [function_inputs [join [dict values $functions]]]} {
            lappend inputs $port
        } else {
            error "$netlist: port $port of $name is no supply and no pin of its function"
        }
    }
    foreach output [dict keys $functions] {
        if {$output ni $outputs} {
            error "$netlist: $name has no port $output, which its function drives"
        }
    }

    return [dict create \
        library $library base $base name $name corner $corner \
        process [dict get $conditions process] grid [grid $corner] \
        vdd [dict get $conditions vdd] temp [dict get $conditions temp] \
        netlist $netlist ports $ports inputs $inputs outputs $outputs functions $functions \
        arcs [arcs $functions $inputs] states [assignments $inputs] \
        slews [slews $library $base $corner] loads [loads $library $base $corner]]
}

# the kit's model section, includes made absolute
# The files are included one by one because .lib of sky130.lib.spice
# rereads the whole file for each section.
proc char::model_lines {process} {
    set folder $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set path $folder/sky130.lib.spice
    if {[catch {open $path} handle]} {
        error "$path: cannot read the kit's models"
    }
    set lines [split [read $handle] \n]
    close $handle

    set section {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".lib" && [lindex $words 1] eq $process} {
            set inside 1
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".endl"} {
            return $section
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".include"} {
            lappend section ".include $folder/[string trim [lindex $words 1] {"'}]"
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".param"} {
            lappend section $line
        }
    }
    error "$path: no section $process"
}

proc char::level {value vdd} {
    return [expr {$value ? $vdd : 0}]
}

# the input levels of a state as bits, or - for a cell with no inputs
proc char::state_key {state} {
    set bits [join [dict values $state] ""]
    if {$bits eq ""} {
        return -
    }
    return $bits
}

# a pulse that holds one level
proc char::steady {value vdd} {
    set level [level $value $vdd]
    return "\[ $level $level 0 1n 1n 1 2 \]"
}

# the title, models, cell, sources and loads of a deck, up to .control
proc char::deck_head {cell source least_load} {
    variable supplies
    set lines [list "* [dict get $cell name] at [dict get $cell corner], written by char/characterise.tcl"]
    lappend lines {*}[model_lines [dict get $cell process]]
    lappend lines ".option seed=1" ".temp [dict get $cell temp]" ".include [file normalize [dict get $cell netlist]]"

    set nodes [lmap port [dict get $cell ports] {
        expr {[dict exists $supplies $port] ? [dict get $supplies $port] : $port}
    }]
    lappend lines "xcell $nodes [dict get $cell name]" "vsupply vdd 0 [dict get $cell vdd]"
    foreach input [dict get $cell inputs] {
        lappend lines "vin_$input $input 0 $source"
    }
    foreach output [dict get $cell outputs] {
        lappend lines "cload_$output $output 0 ${least_load}p"
    }
    lappend lines ".option noinit klu method=gear" ".control" "set num_threads=1"
    return $lines
}

proc char::deck {cell} {
    if {[dict exists $cell kind] && [dict get $cell kind] eq "latch"} {
        return [latch_deck $cell]
    }
    variable start
    set vdd [dict get $cell vdd]
    set least_load [lindex [dict get $cell loads] 0]
    if {$least_load eq ""} {
        set least_load $char::least_load
    }

    set lines [deck_head $cell "pulse(0 0 0 1n 1n 1 2)" $least_load]

    # leakage of each input state
    foreach state [dict get $cell states] {
        dict for {input value} $state {
            lappend lines "alter @vin_$input\[pulse\] = [steady $value $vdd]"
        }
        lappend lines "op" "let supply = i(vsupply)" \
            "echo \"uxret leakage [state_key $state] \$&supply\"" "destroy all"
    }

    # each arc in each side state, over the table
    foreach arc [dict get $cell arcs] {
        set pin [dict get $arc pin]
        set output [dict get $arc output]
        set first [expr {[dict get $arc sense] eq "positive_unate" ? "rise" : "fall"}]
        set index 0
        foreach side [dict get $arc states] {
            dict for {input value} $side {
                lappend lines "alter @vin_$input\[pulse\] = [steady $value $vdd]"
            }
            lappend lines {*}[table_runs $cell "$pin $output $index" $pin $output $first \
                [list "alter @vin_$pin\[pulse\] = \[ 0 $vdd ${start}e-9 \$&ramp \$&ramp \$&hold 1 \]"]]
            incr index
        }
    }
    lappend lines "echo \"uxret done\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The .control lines that run one arc over the slews and loads of its
# table, both output edges in one run. The trigger's first edge at begin
# gives the output's first edge, and its second edge at end1, or at second
# where the stimulus needs a gap between them, gives the other. Each output
# edge is measured after its trigger edge starts. The input charge of the
# falling trigger is taken from end1 to falling. Each run holds for hold
# after each edge and is repeated with the hold doubled while the output
# has not settled.
proc char::table_runs {cell key trigger output first stimulus {options {}}} {
    variable thresholds
    variable settle
    variable settled
    variable holds
    variable start
    set options [dict merge [list begin ${start}e-9 second end1 edges {rise=1 fall=1} falling end2 \
        slews [dict get $cell slews] loads [dict get $cell loads] input vin_$trigger] $options]
    set vdd [dict get $cell vdd]
    set lower [expr {$vdd * [dict get $thresholds slew_lower] / 100.0}]
    set upper [expr {$vdd * [dict get $thresholds slew_upper] / 100.0}]
    set middle [expr {$vdd * [dict get $thresholds delay] / 100.0}]
    set span [span]
    set greatest_load [lindex [dict get $cell loads] end]
    set tolerance [expr {$vdd * $settled / 100.0}]
    set least_settle [dict get $settle least]
    set load_settle [expr {[dict get $settle [dict get $cell grid]] - $least_settle}]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set rails [expr {$first eq "rise" ? [list $vdd 0] : [list 0 $vdd]}]
    lassign [dict get $options edges] edge1 edge2
    set input [dict get $options input]

    set lines [list \
        "foreach slew [dict get $options slews]" \
        "foreach load [dict get $options loads]" \
        "let ramp = \$slew * 1e-9 / $span" \
        "let hold = ${least_settle}e-9 + ${load_settle}e-9 * \$load / $greatest_load" \
        "let most = 2e-12 + 18e-12 * \$load / $greatest_load + ramp / 200" \
        "if most > ramp / 5" \
        "let most = ramp / 5" \
        "end" \
        "let step = most / 10" \
        "alter cload_$output = \$load * 1e-12" \
        "let tries = 0" \
        "while tries < $holds" \
        "let begin = [dict get $options begin]" \
        "let end1 = begin + ramp + hold" \
        "let second = [dict get $options second]" \
        "let end2 = second + ramp + hold" \
        "let stop = end2 + 10e-12" \
        {*}$stimulus \
        "tran \$&step \$&stop 0 \$&most" \
        "meas tran level1 find v($output) at=\$&end1" \
        "meas tran level2 find v($output) at=\$&end2" \
        "if abs(level1 - [lindex $rails 0]) < $tolerance & abs(level2 - [lindex $rails 1]) < $tolerance" \
        "meas tran delay1 trig v($trigger) val=$middle $edge1 targ v($output) val=$middle td=\$&begin $first=1" \
        "meas tran delay2 trig v($trigger) val=$middle $edge2 targ v($output) val=$middle td=\$&second $second=1" \
        "meas tran slew1 [slew_measure $output $first $lower $upper begin]" \
        "meas tran slew2 [slew_measure $output $second $lower $upper second]" \
        "meas tran supply1 integ i(vsupply) from=\$&begin to=\$&end1" \
        "meas tran supply2 integ i(vsupply) from=\$&second to=\$&end2" \
        "meas tran input1 integ i($input) from=\$&begin to=\$&end1" \
        "meas tran input2 integ i($input) from=\$&end1 to=\$&[dict get $options falling]" \
        "echo \"uxret arc $key \$slew \$load \$&delay1 \$&delay2 \$&slew1 \$&slew2 \$&supply1 \$&supply2 \$&input1 \$&input2 \$&level1 \$&level2 \$&end1 \$&end2\"" \
        "destroy all" \
        "break" \
        "end" \
        "destroy all" \
        "let hold = hold * 2" \
        "let tries = tries + 1" \
        "end" \
        "if tries = $holds" \
        "echo \"uxret unsettled $key \$slew \$load\"" \
        "end" \
        "end" \
        "end"]
    return $lines
}

# An output's slew after the time in the vector after, so that a glitch
# before its edge is not taken for the edge.
proc char::slew_measure {node edge lower upper after} {
    if {$edge eq "rise"} {
        return "trig v($node) val=$lower td=\$&$after rise=1 targ v($node) val=$upper td=\$&$after rise=1"
    }
    return "trig v($node) val=$upper td=\$&$after fall=1 targ v($node) val=$lower td=\$&$after fall=1"
}

# Bisection by count in .control. The condition must hold at and above
# the answer. It is tried at both ends first: failing at high, or holding
# at low, prints bracket, except that with floor set low itself is the
# answer where the condition holds there. The loop prints limit when the
# steps run out before the bracket is narrower than resolution.
proc char::search {name low high steps resolution body condition {floor 0}} {
    set lines [list \
        "let low = $low" \
        "let high = $high" \
        "let count = -1" \
        "let probe = high" \
        {*}$body \
        "if $condition" \
        "destroy all" \
        "let probe = low" \
        {*}$body \
        "if $condition" \
        "destroy all" \
        [expr {$floor ? "echo \"uxret search $name \$&low\"" : "echo \"uxret search $name bracket\""}] \
        "else" \
        "destroy all" \
        "let count = 0" \
        "end" \
        "else" \
        "destroy all" \
        "echo \"uxret search $name bracket\"" \
        "end" \
        "if count = 0" \
        "while count < $steps" \
        "let probe = (low + high) / 2" \
        {*}$body \
        "if $condition" \
        "destroy all" \
        "let high = probe" \
        "else" \
        "destroy all" \
        "let low = probe" \
        "end" \
        "let count = count + 1" \
        "if high - low < $resolution" \
        "break" \
        "end" \
        "end" \
        "if high - low < $resolution" \
        "echo \"uxret search $name \$&high\"" \
        "else" \
        "echo \"uxret search $name limit\"" \
        "end" \
        "end"]
    return $lines
}
