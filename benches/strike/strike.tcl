set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Only the corner table, the kit's model section and the number test are
# taken from char/.
foreach part {library measure deck} {
    source [file join $root char $part.tcl]
}
source [file join $root benches ngspice.tcl]

namespace eval strike {
    # the pulse, stated once: charge in C, time constants in s
    variable charge 150e-15
    variable tau_rise 5e-12
    variable tau_fall 100e-12

    # The latch is written while GATE is high, GATE falls, D and D_N then
    # go to the opposite levels, and the strike comes once all has settled.
    # Times are in s.
    variable gate_fall 1e-9
    variable data_change 2e-9
    variable edge 50e-12
    variable strike_time 4e-9
    variable read_delay 3e-9

    # transient steps in s
    variable step 1e-12
    variable most 2e-12

    # A node is read as a level within this share of the supply of its rail.
    variable rail_share 0.1

    # The simulated current must carry the stated charge within this share.
    variable charge_share 0.01

    # The critical charge is bisected between 0 and this many times the
    # stated charge, to a bracket of resolution C in at most steps steps.
    variable qcrit {ceiling 4 resolution 0.1e-15 steps 20}

    # Each latch with its storage nodes, as the hardening table names them,
    # and the net of each in the netlists. Stored 1 is Q high.
    variable latches {
        dice {
            cell uxret_hv__dicelatch_1
            schematic build/hv/spice/uxret_hv__dicelatch_1.spice
            netlist build/extracted/uxret_hv__dicelatch_1.spice
            nodes {X1 X1 X2 X2 X3 Q X4 Q_N}
            states {1 {X1 1 X2 0 X3 1 X4 0} 0 {X1 0 X2 1 X3 0 X4 1}}
            table cells/dicelatch_1/uxret_hd__dicelatch_1.hardening.tcl
        }
        plain {
            cell uxret_cmp__plainlatch
            schematic twins/plainlatch/uxret_cmp__plainlatch.spice
            netlist build/extracted/uxret_cmp__plainlatch.spice
            nodes {Q Q Q_N Q_N}
            states {1 {Q 1 Q_N 0} 0 {Q 0 Q_N 1}}
            table {}
        }
    }

    # the two netlists of a run, each with its own copy of the cell
    variable circuits {layout schematic}

    # supply ports and inputs of the cell, by port name
    variable wiring {VPWR vpwr VPB vpwr VGND 0 VNB 0 D d D_N d_n GATE gate}
}

# The rows of a hardening table, each {A B TYPE_A TYPE_B}. A row without
# types has empty ones.
proc strike::read_table {path} {
    set rows {}
    set number 0
    foreach line [split [bench::read_text $path "the hardening table"] \n] {
        incr number
        set words [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
        if {$words eq ""} {
            continue
        }
        lassign $words keyword a b distance type_a type_b
        if {$keyword ne "pair" || [llength $words] ni {4 6} || ![char::number $distance] || $a eq $b
            || ([llength $words] == 6 && ($type_a ni {p n} || $type_b ni {p n}))} {
            error "$path line $number: not a row of the form 'pair A B DISTANCE \[p|n p|n\]': $line"
        }
        lappend rows [list $a $b $type_a $type_b]
    }
    if {$rows eq ""} {
        error "$path: no pair row"
    }
    return $rows
}

# The lines of a netlist with the .subckt of a cell renamed and each
# named inner net brought out as a port after the others. A net that the
# .subckt neither has as a port nor uses is an error.
proc strike::bring_out {path cell name nets} {
    regsub -all {\n\+} [bench::read_text $path "the netlist"] " " text
    set lines {}
    set inside 0
    set ports {}
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            set line ".subckt $name $ports"
            set header [llength $lines]
        } elseif {$inside && $keyword eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            foreach word [lrange $words 1 end] {
                if {![string match *=* $word]} {
                    dict set found [string tolower $word] 1
                }
            }
        }
        lappend lines $line
    }
    if {![info exists header]} {
        error "$path: no .subckt $cell"
    }
    set lowered [lmap port $ports {string tolower $port}]
    set added {}
    foreach net $nets {
        if {[string tolower $net] in $lowered} {
            continue
        }
        if {![dict exists $found [string tolower $net]]} {
            error "$path: .subckt $cell has no node $net"
        }
        lappend added $net
    }
    lset lines $header [join [concat .subckt $name $ports $added]]
    return [list [join $lines \n]\n [concat $ports $added]]
}

# Every strike of a latch, each a dict of its label, kind, stored state
# and the push of each struck node (1 raises it, -1 lowers it). A node
# storing 1 loses the charge and one storing 0 gains it. A typed row of
# the hardening table pushes each node the way its diffusion does, p up
# and n down, and an untyped row pushes both away from their levels.
proc strike::strikes {latch rows} {
    set strikes {}
    foreach node [dict keys [dict get $latch nodes]] {
        foreach state {1 0} {
            set level [dict get $latch states $state $node]
            lappend strikes [dict create label [string tolower "single_${node}_$state"] kind single state $state \
                push [dict create $node [expr {$level ? -1 : 1}]]]
        }
    }
    foreach row $rows {
        lassign $row a b type_a type_b
        foreach node [list $a $b] {
            if {![dict exists $latch nodes $node]} {
                error "the hardening table names $node, which is not a storage node of [dict get $latch cell]"
            }
        }
        foreach state {1 0} {
            set push {}
            foreach node [list $a $b] type [list $type_a $type_b] {
                if {$type eq ""} {
                    dict set push $node [expr {[dict get $latch states $state $node] ? -1 : 1}]
                } else {
                    dict set push $node [expr {$type eq "p" ? 1 : -1}]
                }
            }
            lappend strikes [dict create label [string tolower "pair_${a}_${b}_$type_a${type_b}_$state"] kind pair \
                state $state push $push]
        }
    }
    return $strikes
}

proc strike::seconds {value} {
    format %.6e $value
}

# the peak of the double exponential that carries the charge
proc strike::amplitude {charge} {
    expr {$charge / ($strike::tau_fall - $strike::tau_rise)}
}

proc strike::read_time {} {
    expr {$strike::strike_time + $strike::read_delay}
}

# top-level net of a storage node in one circuit
proc strike::net {circuit node} {
    string tolower "${circuit}_$node"
}

# The lines that set D, D_N and every strike source for one strike, with
# the charge of each struck node given as a number or a vector name.
proc strike::alter_lines {latch strike struck charge vdd} {
    variable tau_rise
    variable tau_fall
    set state [dict get $strike state]
    set lines {}
    foreach source {vd vd_n} level [list $state [expr {!$state}]] {
        set written [expr {$level ? $vdd : 0}]
        set later [expr {$level ? 0 : $vdd}]
        lappend lines "alter @$source\[pulse\] = \[ $written $later [seconds $strike::data_change] [seconds $strike::edge] [seconds $strike::edge] 1 2 \]"
    }
    set time [seconds $strike::strike_time]
    foreach circuit $strike::circuits {
        foreach node [dict keys [dict get $latch nodes]] {
            set peak 0
            if {$circuit in $struck && [dict exists $strike push $node]} {
                set push [dict get $strike push $node]
                if {[char::number $charge]} {
                    set peak [format %.6e [expr {$push * [amplitude $charge]}]]
                } else {
                    set peak "\$&[expr {$push > 0 ? "raise" : "lower"}]_$charge"
                }
            }
            lappend lines "alter @istrike_[net $circuit $node]\[exp\] = \[ 0 $peak $time [seconds $tau_rise] $time [seconds $tau_fall] \]"
        }
    }
    return $lines
}

proc strike::tran_lines {} {
    list "tran [seconds $strike::step] [seconds [read_time]] 0 [seconds $strike::most]" \
        "let t_end = time\[length(time) - 1\] * 1e9"
}

# The levels of every storage node before the strike and at the read, the
# charge that each struck node took, and for a single strike the last
# time the struck node lay outside the band of its stored level.
proc strike::measure_lines {latch strike vdd} {
    set label [dict get $strike label]
    set state [dict get $strike state]
    set lines [list "echo \"strike end $label \$&t_end\""]
    foreach circuit $strike::circuits {
        foreach node [dict keys [dict get $latch nodes]] {
            set net [net $circuit $node]
            lappend lines "meas tran before_$net find v($net) at=[seconds $strike::strike_time]" \
                "meas tran after_$net find v($net) at=[seconds [read_time]]" \
                "echo \"strike level $label $circuit $node \$&before_$net \$&after_$net\""
        }
        dict for {node push} [dict get $strike push] {
            set net [net $circuit $node]
            lappend lines "meas tran charge_$net integ i(vsense_$net) from=0 to=[seconds [read_time]]" \
                "let charge_${net}_fc = charge_$net * 1e15" \
                "echo \"strike charge $label $circuit $node \$&charge_${net}_fc\""
            if {[dict get $strike kind] eq "single"} {
                set level [dict get $latch states $state $node]
                set band [expr {$level ? (1 - $strike::rail_share) * $vdd : $strike::rail_share * $vdd}]
                set outside [expr {$level ? "lt" : "gt"}]
                lappend lines "let outside = (time gt [seconds $strike::strike_time]) * (v($net) $outside $band)" \
                    "let last_ns = vecmax(outside * time) * 1e9" \
                    "echo \"strike recovery $label $circuit $node \$&last_ns\""
            }
        }
    }
    return $lines
}

# The circuit of a deck: both copies of the cell, D, D_N and GATE, and on
# each storage node a strike source behind a 0 V source that senses it.
proc strike::circuit {options latch title} {
    set vdd [dict get $options conditions vdd]
    set lines [list "* $title" {*}[dict get $options models]]
    foreach circuit $strike::circuits {
        lappend lines ".include [dict get $options copies $circuit path]"
    }
    lappend lines "" "vpwr vpwr 0 $vdd" \
        "vgate gate 0 pwl(0 $vdd [seconds $strike::gate_fall] $vdd [seconds [expr {$strike::gate_fall + $strike::edge}]] 0)" \
        "vd d 0 pulse(0 0 0 1n 1n 1 2)" "vd_n d_n 0 pulse(0 0 0 1n 1n 1 2)"
    set ports {}
    dict for {node net} [dict get $latch nodes] {
        dict set ports [string tolower $net] $node
    }
    foreach circuit $strike::circuits {
        set line "x$circuit"
        foreach port [dict get $options copies $circuit ports] {
            set key [string tolower $port]
            if {[dict exists $ports $key]} {
                append line " [net $circuit [dict get $ports $key]]"
            } elseif {[dict exists $strike::wiring $port]} {
                append line " [dict get $strike::wiring $port]"
            } else {
                error "[dict get $options copies $circuit source]: [dict get $latch cell] has the port $port, which the bench does not drive"
            }
        }
        lappend lines "$line [dict get $latch cell]__$circuit"
        foreach node [dict keys [dict get $latch nodes]] {
            set net [net $circuit $node]
            lappend lines "istrike_$net 0 ${net}_strike exp(0 0 1 1p 1 1p)" "vsense_$net ${net}_strike $net 0"
        }
    }
    lappend lines "" ".control" "set num_threads=1"
    return $lines
}

# Every strike at the stated charge on both copies at once.
proc strike::strike_deck {options latch strikes charge} {
    set vdd [dict get $options conditions vdd]
    set lines [circuit $options $latch "strikes on [dict get $latch cell] at [dict get $options corner], written by benches/strike/strike.tcl"]
    foreach strike $strikes {
        lappend lines {*}[alter_lines $latch $strike $strike::circuits $charge $vdd] {*}[tran_lines] \
            {*}[measure_lines $latch $strike $vdd] "destroy all"
    }
    lappend lines "echo \"strike done\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# A bisection of the charge of each single strike on each copy alone.
# The ceiling must flip the latch. A step flips it when the struck node
# ends past half the supply from its stored level.
proc strike::search_deck {options latch strikes} {
    set vdd [dict get $options conditions vdd]
    set lines [circuit $options $latch "critical charge of [dict get $latch cell] at [dict get $options corner], written by benches/strike/strike.tcl"]
    set ceiling [expr {[dict get $strike::qcrit ceiling] * $strike::charge}]
    set scale [expr {1.0 / ($strike::tau_fall - $strike::tau_rise)}]
    foreach strike $strikes {
        if {[dict get $strike kind] ne "single"} {
            continue
        }
        set label [dict get $strike label]
        set node [lindex [dict keys [dict get $strike push]] 0]
        set level [dict get $latch states [dict get $strike state] $node]
        set compare [expr {$level ? "lt" : "gt"}]
        foreach circuit $strike::circuits {
            set net [net $circuit $node]
            set run [concat [alter_lines $latch $strike [list $circuit] charge $vdd] [tran_lines] \
                [list "meas tran after find v($net) at=[seconds [read_time]]" "let flipped = after $compare [expr {$vdd / 2.0}]" \
                      "let charge_fc = charge * 1e15" "echo \"strike step $label $circuit \$&charge_fc \$&flipped \$&t_end\""]]
            lappend lines "let low = 0" "let high = $ceiling" "let charge = high" \
                "let raise_charge = charge * $scale" "let lower_charge = -charge * $scale" {*}$run \
                "if flipped" "destroy all" "let count = 0" "while count lt [dict get $strike::qcrit steps]" \
                "if high - low lt [dict get $strike::qcrit resolution]" "break" "end" \
                "let charge = (low + high) / 2" "let raise_charge = charge * $scale" "let lower_charge = -charge * $scale" {*}$run \
                "if flipped" "destroy all" "let high = charge" "else" "destroy all" "let low = charge" "end" \
                "let count = count + 1" "end" \
                "let low_fc = low * 1e15" "let high_fc = high * 1e15" \
                "echo \"strike bracket $label $circuit \$&low_fc \$&high_fc \$&count\"" \
                "else" "destroy all" "end"
        }
    }
    lappend lines "echo \"strike done\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The bench's lines of one ngspice output, by kind and label. Every line
# must be whole, and the output must end with the done line.
proc strike::read_output {text} {
    set fields {end {1 1} level {3 2} charge {3 1} recovery {3 1} step {2 3} bracket {2 3}}
    set found {}
    foreach line [bench::read_lines $text strike $fields] {
        lassign $line kind label values whole number
        if {!$whole} {
            error [bench::short_line $kind $label $values $fields $number]
        } elseif {$kind eq "step"} {
            dict lappend found step $label $values
        } else {
            dict set found $kind $label $values
        }
    }
    return $found
}

proc strike::figure {output kind label} {
    if {![dict exists $output $kind $label]} {
        error "no $kind line for [join $label] in ngspice's output"
    }
    dict get $output $kind $label
}

# The outcome of one strike on one copy: 1 flipped, 0 kept. The transient
# must reach the read, the latch must hold the written state before the
# strike, and at the read every node must lie within the band of a rail,
# all of them as written or all of them opposite.
proc strike::outcome {output latch strike circuit vdd} {
    set label [dict get $strike label]
    set reached [expr {[lindex [figure $output end $label] 0] * 1e-9}]
    if {$reached < [read_time] - 1e-13} {
        error "strike $label ended at [format %.3f [expr {$reached * 1e9}]] ns, before the read at [format %.3f [expr {[read_time] * 1e9}]] ns"
    }
    set band [expr {$strike::rail_share * $vdd}]
    set kept 1
    set flipped 1
    dict for {node level} [dict get $latch states [dict get $strike state]] {
        lassign [figure $output level [list $label $circuit $node]] before after
        set written [expr {$level ? $vdd : 0.0}]
        set opposite [expr {$level ? 0.0 : $vdd}]
        if {abs($before - $written) > $band} {
            error "strike $label on the $circuit: $node lies at [format %.3f $before] V before the strike, not at the written [format %.1f $written] V"
        }
        if {abs($after - $written) > $band} {
            set kept 0
        }
        if {abs($after - $opposite) > $band} {
            set flipped 0
        }
    }
    if {$kept == $flipped} {
        set levels [lmap node [dict keys [dict get $latch nodes]] {format "%s %.3f V" $node [lindex [figure $output level [list $label $circuit $node]] 1]}]
        error "strike $label on the $circuit is undecided at the read: [join $levels {, }]"
    }
    return $flipped
}

# Of a set of values, the one furthest from a target, as {KEY VALUE}.
# The first of equal ones is kept.
proc strike::furthest {values target} {
    set key [lindex [extreme [dict map {key value} $values {expr {abs($value - $target)}}] greatest] 0]
    list $key [dict get $values $key]
}

# Of a set of values, the least or the greatest, as {KEY VALUE}. The
# first of equal ones is kept.
proc strike::extreme {values which} {
    set best {}
    dict for {key value} $values {
        if {$best eq "" || ($which eq "least" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best [list $key $value]
        }
    }
    if {$best eq ""} {
        error "no value to pick from"
    }
    return $best
}

# Each struck node's charge against the stated one, in fC, by the label
# of the strike, the copy and the node.
proc strike::charges {output strikes} {
    set charges {}
    foreach strike $strikes {
        foreach circuit $strike::circuits {
            dict for {node push} [dict get $strike push] {
                set label [list [dict get $strike label] $circuit $node]
                dict set charges $label [expr {$push * [lindex [figure $output charge $label] 0]}]
            }
        }
    }
    return $charges
}

# The bracket of the critical charge of each single strike on one copy, in
# fC, which must have closed within the step limit. Every step's transient
# must have reached the read.
proc strike::brackets {output strikes circuit} {
    if {[dict exists $output step]} {
        foreach {label values} [dict get $output step] {
            lassign $values charge flipped reached
            if {$reached * 1e-9 < [read_time] - 1e-13} {
                error "strike [lindex $label 0] on the [lindex $label 1]: the step at [format %.2f $charge] fC ended at [format %.3f $reached] ns, before the read at [format %.3f [expr {[read_time] * 1e9}]] ns"
            }
        }
    }
    set found {}
    foreach strike $strikes {
        if {[dict get $strike kind] ne "single"} {
            continue
        }
        set label [dict get $strike label]
        if {![dict exists $output bracket [list $label $circuit]]} {
            error "strike $label on the $circuit: [dict get $strike::qcrit ceiling] times the stated charge does not flip the latch, so its critical charge has no bracket"
        }
        lassign [dict get $output bracket [list $label $circuit]] low high count
        if {$high - $low >= [dict get $strike::qcrit resolution] * 1e15 + 1e-9} {
            error "strike $label on the $circuit: the bisection stopped after $count steps with a bracket of [format %.3f $low] to [format %.3f $high] fC"
        }
        dict set found $label [list $low $high]
    }
    return $found
}

# corner, conditions, models, netlists and folder of a run, from the
# arguments, or from signoff's environment when no corner is given
proc strike::options {argv environment root} {
    variable latches
    set which [lindex $argv 0]
    if {![dict exists $latches $which]} {
        error usage
    }
    set latch [dict get $latches $which]
    set argv [lrange $argv 1 end]
    set corner ""
    set given [bench::arguments $argv {--corner --netlist --schematic --folder}]
    dict with given {}

    if {$corner ne ""} {
        set setting [bench::corner_setting $corner]
        dict with setting {}
        if {![info exists netlist]} {
            set netlist [file join $root [dict get $latch netlist]]
        }
        if {![info exists folder]} {
            set folder [file join $root build strike $which $corner]
        }
    } elseif {[dict exists $environment SIGNOFF_CORNER]} {
        set setting [bench::signoff_setting $environment]
        dict with setting {}
    } else {
        error usage
    }
    if {![info exists schematic]} {
        set schematic [file join $root [dict get $latch schematic]]
    }
    set table [dict get $latch table]
    if {$table ne ""} {
        set table [file join $root $table]
    }
    return [dict create which $which latch $latch corner $corner conditions $conditions models $models \
        sources [dict create layout $netlist schematic $schematic] table $table folder $folder]
}

# Each copy of the cell, renamed and with its storage nodes as ports,
# written into the run's folder.
proc strike::copies {options} {
    set latch [dict get $options latch]
    set cell [dict get $latch cell]
    file mkdir [dict get $options folder]
    set copies {}
    foreach circuit $strike::circuits {
        set source [dict get $options sources $circuit]
        lassign [bring_out $source $cell ${cell}__$circuit [dict values [dict get $latch nodes]]] text ports
        set path [file join [dict get $options folder] $circuit.spice]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        dict set copies $circuit [dict create path $path ports $ports source $source]
    }
    dict set options copies $copies
    return $options
}

proc strike::fc {value} {
    format %.2f $value
}

# The recovery time of the struck node of a single strike that the latch
# held, in ps: from the strike to the last time step at which the node lay
# outside the band of its stored level, 0 where it never left the band.
proc strike::recovery {output strike circuit} {
    set node [lindex [dict keys [dict get $strike push]] 0]
    set last [lindex [figure $output recovery [list [dict get $strike label] $circuit $node]] 0]
    expr {$last > 0 ? $last * 1e3 - $strike::strike_time * 1e12 : 0.0}
}

# the pulse as run, and the charge that the simulated currents carried
proc strike::pulse_figures {output strikes} {
    set stated [expr {$strike::charge * 1e15}]
    puts "charge_fc = [fc $stated]"
    puts "tau_rise_ps = [format %.1f [expr {$strike::tau_rise * 1e12}]]"
    puts "tau_fall_ps = [format %.1f [expr {$strike::tau_fall * 1e12}]]"
    lassign [furthest [charges $output $strikes] $stated] where carried
    puts "charge_integrated_fc = [fc $carried]"
    if {[charge_off $carried $stated]} {
        puts "note: strike [lindex $where 0] carried [fc $carried] fC into [lindex $where 2] on the [lindex $where 1], more than [expr {$strike::charge_share * 100}] % from the stated charge"
    }
}

# whether a carried charge lies further from the stated one than allowed
proc strike::charge_off {carried stated} {
    expr {abs($carried - $stated) > $strike::charge_share * $stated + 1e-9}
}

# the flips of each kind of strike on one copy, with a line for each
# strike on the layout
proc strike::flips {output latch strikes circuit vdd} {
    set counts {single 0 pair 0}
    foreach strike $strikes {
        set flipped [outcome $output $latch $strike $circuit $vdd]
        dict incr counts [dict get $strike kind] $flipped
        if {$circuit eq "layout"} {
            puts "[dict get $strike label] = $flipped"
        }
    }
    return $counts
}

proc strike::dice_figures {options output strikes} {
    set latch [dict get $options latch]
    set vdd [dict get $options conditions vdd]
    foreach circuit $strike::circuits {
        set counts [flips $output $latch $strikes $circuit $vdd]
        set prefix [expr {$circuit eq "layout" ? "" : "schematic_"}]
        puts "${prefix}single_flips = [dict get $counts single]"
        puts "${prefix}pair_flips = [dict get $counts pair]"
    }

    # Recovery of each single strike that the latch held. The schematic's
    # figure is of the strike slowest on the layout.
    set recoveries {}
    foreach strike $strikes {
        if {[dict get $strike kind] eq "single" && ![outcome $output $latch $strike layout $vdd]} {
            set label [dict get $strike label]
            dict set recoveries $label [recovery $output $strike layout]
            puts "recovery_[string range $label 7 end]_ps = [format %.0f [dict get $recoveries $label]]"
        }
    }
    lassign [extreme $recoveries greatest] slowest greatest
    puts "recovery_ps = [format %.0f $greatest]"
    set strike [lsearch -inline -index 1 -exact $strikes $slowest]
    if {[outcome $output $latch $strike schematic $vdd]} {
        error "strike $slowest flips the schematic, so its recovery cannot be compared"
    }
    set second [recovery $output $strike schematic]
    puts "schematic_recovery_ps = [format %.0f $second]"
    if {$second <= 0} {
        error "strike $slowest leaves the struck node of the schematic inside its band, so the recovery times cannot be compared"
    }
    puts "recovery_ratio = [format %.3f [expr {$greatest / $second}]]"
}

proc strike::plain_figures {options output strikes} {
    set latch [dict get $options latch]
    set vdd [dict get $options conditions vdd]
    foreach circuit $strike::circuits {
        set counts [flips $output $latch $strikes $circuit $vdd]
        puts "[expr {$circuit eq "layout" ? "" : "schematic_"}]plain_flips = [dict get $counts single]"
    }

    set search [read_output [bench::run [file join [dict get $options folder] search] [search_deck $options $latch $strikes]]]
    set least {}
    foreach circuit $strike::circuits {
        set middles [dict map {label bracket} [brackets $search $strikes $circuit] {
            expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}
        }]
        dict set least $circuit [lindex [extreme $middles least] 1]
        if {$circuit eq "layout"} {
            dict for {label middle} $middles {
                puts "qcrit_[string range $label 7 end]_fc = [fc $middle]"
            }
        }
    }
    puts "plain_qcrit_fc = [fc [dict get $least layout]]"
    puts "schematic_plain_qcrit_fc = [fc [dict get $least schematic]]"
    puts "plain_qcrit_ratio = [format %.3f [expr {[dict get $least layout] / [dict get $least schematic]}]]"
}

# Prints every figure that the runs gave, and fails where one is missing.
proc strike::bench {options} {
    set options [copies $options]
    set latch [dict get $options latch]
    set rows [expr {[dict get $options table] eq "" ? {} : [read_table [dict get $options table]]}]
    set strikes [strikes $latch $rows]
    set output [read_output [bench::run [file join [dict get $options folder] strikes] [strike_deck $options $latch $strikes $strike::charge]]]
    pulse_figures $output $strikes
    [dict get $options which]_figures $options $output $strikes
    return 0
}

proc strike::main {argv} {
    bench::main benches/strike/strike.tcl {dice|plain [--corner CORNER] [--netlist PATH] [--schematic PATH] [--folder PATH]} \
        strike::options strike::bench $argv $::root
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [strike::main $argv]
}
