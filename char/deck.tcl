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
    if {$corner ni [dict get $setting corners]} {
        error "$library is not characterised at $corner; its corners are [dict get $setting corners]"
    }
    set cell [cell $library $base]
    set name [dict get $setting prefix]$base

    if {[dict exists $cell functions]} {
        set functions [dict get $cell functions]
    } else {
        set functions [verilog_functions [expand [dict get $setting model] $library $base]]
    }
    if {$netlist eq ""} {
        set netlist build/extracted/$name.spice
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
        process [dict get $conditions process] vdd [dict get $conditions vdd] temp [dict get $conditions temp] \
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
    return [expr {$bits eq "" ? "-" : $bits}]
}

# a pulse that holds one level
proc char::steady {value vdd} {
    set level [level $value $vdd]
    return "\[ $level $level 0 1n 1n 1 2 \]"
}

proc char::deck {cell} {
    variable supplies
    variable thresholds
    variable settle
    variable settled
    variable start
    set vdd [dict get $cell vdd]
    set lower [expr {$vdd * [dict get $thresholds slew_lower] / 100.0}]
    set upper [expr {$vdd * [dict get $thresholds slew_upper] / 100.0}]
    set middle [expr {$vdd * [dict get $thresholds delay] / 100.0}]
    set span [expr {([dict get $thresholds slew_upper] - [dict get $thresholds slew_lower]) / 100.0}]
    set least_load [lindex [dict get $cell loads] 0]
    set greatest_load [lindex [dict get $cell loads] end]
    variable holds
    set tolerance [expr {$vdd * $settled / 100.0}]
    set least_settle [dict get $settle least]
    set load_settle [expr {[dict get $settle [dict get $cell process]] - $least_settle}]
    if {$least_load eq ""} {
        set least_load $char::least_load
    }

    set lines [list "* [dict get $cell name] at [dict get $cell corner], written by char/characterise.tcl"]
    lappend lines {*}[model_lines [dict get $cell process]]
    lappend lines ".option seed=1" ".temp [dict get $cell temp]" ".include [file normalize [dict get $cell netlist]]"

    set nodes [lmap port [dict get $cell ports] {
        expr {[dict exists $supplies $port] ? [dict get $supplies $port] : $port}
    }]
    lappend lines "xcell $nodes [dict get $cell name]" "vsupply vdd 0 $vdd"
    foreach input [dict get $cell inputs] {
        lappend lines "vin_$input $input 0 pulse(0 0 0 1n 1n 1 2)"
    }
    foreach output [dict get $cell outputs] {
        lappend lines "cload_$output $output 0 ${least_load}p"
    }
    lappend lines ".option noinit klu method=gear" ".control" "set num_threads=1"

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
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        set index 0
        foreach side [dict get $arc states] {
            dict for {input value} $side {
                lappend lines "alter @vin_$input\[pulse\] = [steady $value $vdd]"
            }
            set rails [expr {$first eq "rise" ? [list $vdd 0] : [list 0 $vdd]}]
            set key "$pin $output $index \$slew \$load"
            lappend lines \
                "foreach slew [dict get $cell slews]" \
                "foreach load [dict get $cell loads]" \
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
                "let end1 = ${start}e-9 + ramp + hold" \
                "let end2 = end1 + ramp + hold" \
                "let stop = end2 + 10e-12" \
                "alter @vin_$pin\[pulse\] = \[ 0 $vdd ${start}e-9 \$&ramp \$&ramp \$&hold 1 \]" \
                "tran \$&step \$&stop 0 \$&most" \
                "meas tran level1 find v($output) at=\$&end1" \
                "meas tran level2 find v($output) at=\$&end2" \
                "if abs(level1 - [lindex $rails 0]) < $tolerance & abs(level2 - [lindex $rails 1]) < $tolerance" \
                "meas tran delay1 trig v($pin) val=$middle rise=1 targ v($output) val=$middle $first=1" \
                "meas tran delay2 trig v($pin) val=$middle fall=1 targ v($output) val=$middle $second=1" \
                "meas tran slew1 [slew_measure $output $first $lower $upper]" \
                "meas tran slew2 [slew_measure $output $second $lower $upper]" \
                "meas tran supply1 integ i(vsupply) from=${start}e-9 to=\$&end1" \
                "meas tran supply2 integ i(vsupply) from=\$&end1 to=\$&end2" \
                "meas tran input1 integ i(vin_$pin) from=${start}e-9 to=\$&end1" \
                "meas tran input2 integ i(vin_$pin) from=\$&end1 to=\$&end2" \
                "echo \"uxret arc $key \$&delay1 \$&delay2 \$&slew1 \$&slew2 \$&supply1 \$&supply2 \$&input1 \$&input2 \$&level1 \$&level2 \$&end1 \$&end2\"" \
                "destroy all" \
                "break" \
                "end" \
                "destroy all" \
                "let hold = hold * 2" \
                "let tries = tries + 1" \
                "end" \
                "if tries = $holds" \
                "echo \"uxret unsettled $key\"" \
                "end" \
                "end" \
                "end"
            incr index
        }
    }
    lappend lines "echo \"uxret done\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc char::slew_measure {node edge lower upper} {
    if {$edge eq "rise"} {
        return "trig v($node) val=$lower rise=1 targ v($node) val=$upper rise=1"
    }
    return "trig v($node) val=$upper fall=1 targ v($node) val=$lower fall=1"
}

# bisection by count in .control
# The condition must hold at and above the answer. The loop prints limit
# when the steps run out before the bracket is narrower than resolution.
proc char::search {name low high steps resolution body condition} {
    set lines [list \
        "let low = $low" \
        "let high = $high" \
        "let count = 0" \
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
        "end"]
    return $lines
}
