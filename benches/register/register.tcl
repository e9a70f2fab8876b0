set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Only the corner table, the kit's model section, the .subckt reader and
# the number test are taken from char/, and the LEF reader from the pin
# check.
foreach part {library measure deck} {
    source [file join $root char $part.tcl]
}
source [file join $root checks pins.tcl]
source [file join $root benches ngspice.tcl]

namespace eval register {
    variable block flow/tmr_reg8.v
    variable top tmr_reg8
    variable lef lef/uxret_hv.lef
    variable bit 0
    variable clock clk
    variable data d
    variable output q
    variable driver uxret_hv__inv_1

    # the netlists outside signoff, which are the ones that signoff extract writes
    variable extracted {
        uxret_hv__dicelatch_1 build/extracted/uxret_hv__dicelatch_1.spice
        uxret_hv__inv_1 build/extracted/uxret_hv__inv_1.spice
        uxret_hv__maj3_1 build/extracted/uxret_hv__maj3_1.spice
    }

    # supply ports and the node each is tied to
    variable supplies {VPWR vpwr VPB vpwr VGND 0 VNB 0}

    # The clock runs at 50 MHz with 200 ps edges, low first. d moves a
    # quarter of the period after each rising edge, while the masters are
    # closed, and the bit is read 1 ns before the next rising edge, while
    # the slaves hold. Times are in s.
    variable period 20e-9
    variable edge 200e-12
    variable data_delay 5e-9
    variable read_early 1e-9

    # the words written, one a cycle, so that 0 and 1 are each written over
    # both stored values
    variable words {0 1 0 1 1 0 0 1}

    # A net reads right when it lies within this share of the supply of
    # the written rail.
    variable rail_share 0.1

    # The driven copy takes d from uxret_hv__inv_1. The stiff copy takes it
    # from an ideal source through 100 ohm, which writes the masters
    # whatever their D pins hold, so it shows that the bench reads a
    # working bit as working.
    variable circuits {driven stiff}
    variable stiff_resistance 100

    # transient steps in s
    variable step 1e-12
    variable most 10e-12
}

# The statements of a Verilog file, each as {LINE TEXT}, with comments
# taken out. A block comment leaves its newlines, so that lines keep their
# numbers. A statement ends at a semicolon or is the keyword endmodule.
proc register::statements {path} {
    set text [bench::read_text $path "the block's netlist"]
    regsub -all {//[^\n]*} $text {} text
    while {[regexp -indices {/\*.*?\*/} $text span]} {
        lassign $span first last
        set text [string replace $text $first $last [regsub -all {[^\n]} [string range $text $first $last] {}]]
    }
    if {[string first /* $text] >= 0} {
        error "$path: a block comment does not end"
    }
    if {[string first \\ $text] >= 0} {
        error "$path: an escaped name, which the bench does not read"
    }
    set found {}
    set line 1
    set start 1
    set statement ""
    foreach piece [regexp -all -inline {[^;\n]+|;|\n} $text] {
        if {$piece eq "\n"} {
            incr line
            append statement " "
        } elseif {$piece eq ";"} {
            lappend found [list $start [string trim $statement]]
            set statement ""
        } else {
            if {[string trim $statement] eq ""} {
                set start $line
            }
            append statement $piece
            if {[string trim $statement] eq "endmodule"} {
                lappend found [list $start endmodule]
                set statement ""
            }
        }
    }
    if {[string trim $statement] ne ""} {
        error "$path line $start: the statement does not end: [string trim $statement]"
    }
    return $found
}

# One module of a structural Verilog netlist: its ports by direction,
# its nets, and its instances, each {NAME MASTER CONNECTIONS} with the
# connections as a dict of pin and net. A bit of a vector is named
# NAME[INDEX]. Anything but declarations and instances is an error.
proc register::read_verilog {path top} {
    set inside 0
    set modules {}
    foreach statement [statements $path] {
        lassign $statement line text
        set where "$path line $line"
        if {!$inside} {
            if {![regexp {^module\s+(\w+)\s*\(([\w\s,]*)\)$} $text -> name ports]} {
                error "$where: not a module header: $text"
            }
            set inside 1
            set module [dict create name $name ports [regexp -all -inline {\w+} $ports] \
                directions {} nets {} instances {}]
            continue
        }
        if {$text eq "endmodule"} {
            dict set modules [dict get $module name] $module
            set inside 0
        } elseif {[regexp {^(input|output|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+(?:\s*,\s*\w+)*)$} $text -> kind high low names]} {
            foreach name [regexp -all -inline {\w+} $names] {
                if {[dict exists $module nets $name]} {
                    error "$where: $name is declared twice"
                }
                dict set module nets $name [expr {$high eq "" ? {} : [list $high $low]}]
                if {$kind ne "wire"} {
                    if {$name ni [dict get $module ports]} {
                        error "$where: $name is declared $kind but is no port of [dict get $module name]"
                    }
                    dict set module directions $name $kind
                }
            }
        } elseif {[regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $text -> master name body]} {
            set connections {}
            set pattern {\.(\w+)\s*\(\s*([^()]*?)\s*\)}
            set found [regexp -all -inline $pattern $body]
            set rest [regsub -all $pattern $body {}]
            if {[string trim $rest " ,"] ne "" || [regexp -all , $rest] != max(0, [llength $found] / 3 - 1)} {
                error "$where: instance $name has a connection that is not of the form .PIN(NET)"
            }
            foreach {whole pin net} $found {
                if {[dict exists $connections $pin]} {
                    error "$where: instance $name connects pin $pin twice"
                }
                dict set connections $pin [bit_name $module [string trim $net] "$where: instance $name pin $pin"]
            }
            foreach instance [dict get $module instances] {
                if {[lindex $instance 0] eq $name} {
                    error "$where: a second instance named $name"
                }
            }
            dict lappend module instances [list $name $master $connections]
        } else {
            error "$where: not a declaration or an instance: $text"
        }
    }
    if {$inside} {
        error "$path: module [dict get $module name] has no endmodule"
    }
    if {![dict exists $modules $top]} {
        error "$path: no module $top"
    }
    set module [dict get $modules $top]
    foreach port [dict get $module ports] {
        if {![dict exists $module directions $port]} {
            error "$path: port $port of $top has no direction"
        }
    }
    return $module
}

# The net that a connection names, which must be declared, and which
# must be one bit. An empty connection is left open.
proc register::bit_name {module net where} {
    if {$net eq ""} {
        return ""
    }
    if {![regexp {^(\w+)(?:\s*\[\s*(\d+)\s*\])?$} $net -> name index]} {
        error "$where: $net is not a net or a bit of one"
    }
    if {![dict exists $module nets $name]} {
        error "$where: $name is not declared"
    }
    set range [dict get $module nets $name]
    if {$index eq "" && $range ne ""} {
        error "$where: $name is a vector, where a pin takes one bit"
    } elseif {$index ne "" && $range eq ""} {
        error "$where: $name is not a vector"
    } elseif {$index ne ""} {
        lassign $range high low
        if {$index < min($high, $low) || $index > max($high, $low)} {
            error "$where: $name\[$index\] lies outside \[$high:$low\]"
        }
        return "$name\[$index\]"
    }
    return $name
}

# The direction of every pin of every MACRO of a LEF file, as a dict of
# master and pin, from the pin check's reader.
proc register::read_directions {path} {
    set directions {}
    dict for {macro body} [pins::read_lef $path] {
        dict set directions $macro {}
        dict for {pin fields} [dict get $body pins] {
            if {[dict get $fields direction] eq ""} {
                error "$path: pin $pin of $macro has no DIRECTION"
            }
            dict set directions $macro $pin [dict get $fields direction]
        }
    }
    return $directions
}

# The instances of one bit of the register: every instance that q[bit]
# reaches back through inputs up to the block's input ports, which must
# be exactly the clock and d[bit]. Every load of a net of those instances
# must be one of them, except on the clock, which the bench drives from
# an ideal source.
proc register::cone {module directions bit} {
    variable clock
    variable data
    variable output
    set out "$output\[$bit\]"
    set in "$data\[$bit\]"
    if {![dict exists $module directions $output] || [dict get $module directions $output] ne "output"
        || [catch {bit_name $module $out "bit $bit"}]} {
        error "$out is not an output of [dict get $module name]"
    }

    # drivers and loads by net
    set drivers {}
    set loads {}
    foreach instance [dict get $module instances] {
        lassign $instance name master connections
        if {![dict exists $directions $master]} {
            error "instance $name: the LEF has no MACRO $master"
        }
        dict for {pin net} $connections {
            if {![dict exists $directions $master $pin]} {
                error "instance $name: $master has no pin $pin"
            }
            if {$net eq ""} {
                continue
            }
            switch -- [dict get $directions $master $pin] {
                output {
                    if {[dict exists $drivers $net]} {
                        error "net $net is driven by [dict get $drivers $net] and by $name"
                    }
                    dict set drivers $net $name
                }
                input {
                    dict lappend loads $net $name
                }
                default {
                    error "instance $name: pin $pin of $master is [dict get $directions $master $pin], which the bench does not drive"
                }
            }
        }
    }
    set by_name {}
    foreach instance [dict get $module instances] {
        dict set by_name [lindex $instance 0] $instance
    }

    # back from q[bit]
    set kept {}
    set inputs {}
    set queue [list $out]
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue net]
        if {[dict exists $seen $net]} {
            continue
        }
        dict set seen $net 1
        regexp {^(\w+)} $net -> base
        if {[dict exists $module directions $base] && [dict get $module directions $base] eq "input"} {
            lappend inputs $net
            continue
        }
        if {![dict exists $drivers $net]} {
            error "net $net of bit $bit has no driver"
        }
        set name [dict get $drivers $net]
        if {$name in $kept} {
            continue
        }
        lappend kept $name
        lassign [dict get $by_name $name] name master connections
        dict for {pin net} $connections {
            if {$net ne "" && [dict get $directions $master $pin] eq "input"} {
                lappend queue $net
            }
        }
    }
    if {[lsort $inputs] ne [lsort [list $clock $in]]} {
        error "bit $bit reaches the inputs [join [lsort $inputs] {, }], where the bench drives $clock and $in"
    }

    # every load of the bit's nets within the bit
    foreach name $kept {
        foreach net [dict values [lindex [dict get $by_name $name] 2]] {
            if {$net eq $clock || ![dict exists $loads $net]} {
                continue
            }
            foreach load [dict get $loads $net] {
                if {$load ni $kept} {
                    error "net $net of bit $bit also drives $load, which lies outside the bit"
                }
            }
        }
    }

    # the voter's inputs, then its output
    set voter [dict get $by_name [dict get $drivers $out]]
    set judged {}
    dict for {pin net} [lindex $voter 2] {
        if {$net ne "" && [dict get $directions [lindex $voter 1] $pin] eq "input" && $net ni $judged} {
            lappend judged $net
        }
    }
    lappend judged $out
    return [dict create instances [lmap name [lsort $kept] {dict get $by_name $name}] \
        clock $clock data $in output $out judged $judged]
}

# a net's node in one copy of the bit, with the clock shared by both
proc register::node {circuit net} {
    if {$net eq $register::clock} {
        return [string tolower $net]
    }
    string tolower "${circuit}_[string map {[ _ ] {}} $net]"
}

proc register::seconds {value} {
    format %.6e $value
}

# The rising edge of cycle k, at which word k is captured. The clock is
# low for the first half period.
proc register::rising {k} {
    expr {($k + 0.5) * $register::period}
}

# when word k starts to move onto d
proc register::data_edge {k} {
    expr {$k == 0 ? 0.0 : [rising [expr {$k - 1}]] + $register::data_delay}
}

proc register::read_time {k} {
    expr {[rising $k] + $register::period - $register::read_early}
}

proc register::end_time {} {
    expr {[rising [expr {[llength $register::words] - 1}]] + $register::period}
}

# a pwl of the clock from 0
proc register::clock_wave {vdd} {
    set points [list 0 0]
    for {set k 0} {$k < [llength $register::words]} {incr k} {
        set rise [rising $k]
        set fall [expr {$rise + $register::period / 2}]
        lappend points [seconds $rise] 0 [seconds [expr {$rise + $register::edge}]] $vdd \
            [seconds $fall] $vdd [seconds [expr {$fall + $register::edge}]] 0
    }
    return "pwl([join $points])"
}

# A pwl of the words at the given polarity: 1 as written, 0 inverted,
# for a source that drives d through an inverter.
proc register::data_wave {vdd polarity} {
    set level [expr {[lindex $register::words 0] == $polarity ? $vdd : 0}]
    set points [list 0 $level]
    for {set k 1} {$k < [llength $register::words]} {incr k} {
        set next [expr {[lindex $register::words $k] == $polarity ? $vdd : 0}]
        if {$next == $level} {
            continue
        }
        set start [data_edge $k]
        lappend points [seconds $start] $level [seconds [expr {$start + $register::edge}]] $next
        set level $next
    }
    return "pwl([join $points])"
}

# An instance line in the port order of the master's .subckt. A supply
# port goes to its rail, an open output to a node of its own, and an
# open input is an error.
proc register::instance_line {circuit instance ports directions} {
    variable supplies
    lassign $instance name master connections
    set line "x${circuit}_$name"
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            append line " [dict get $supplies $port]"
        } elseif {[dict exists $connections $port] && [dict get $connections $port] ne ""} {
            append line " [node $circuit [dict get $connections $port]]"
        } elseif {[dict exists $directions $master $port] && [dict get $directions $master $port] eq "output"} {
            append line " [node $circuit ${name}_$port]"
        } else {
            error "instance $name: input $port of $master is not connected"
        }
    }
    return "$line $master"
}

# The deck: both copies of the bit, the clock, each copy's data source,
# and a level line for each judged net at each read.
proc register::deck {options bit} {
    variable driver
    set vdd [dict get $options conditions vdd]
    set netlists [dict get $options netlists]
    set lines [list "* bit [dict get $bit output] of $register::top at [dict get $options corner], written by benches/register/register.tcl"]
    lappend lines {*}[dict get $options models]
    foreach path [lsort -unique [dict values $netlists]] {
        lappend lines ".include $path"
    }
    lappend lines "" "vpwr vpwr 0 $vdd" "vclock [node driven $register::clock] 0 [clock_wave $vdd]"

    # the masters' .subckt ports
    set ports {}
    foreach master [concat $driver [lmap instance [dict get $bit instances] {lindex $instance 1}]] {
        if {[dict exists $ports $master]} {
            continue
        }
        if {![dict exists $netlists $master]} {
            error "no netlist of $master"
        }
        dict set ports $master [char::subckt_ports [dict get $netlists $master] $master]
    }

    set data [dict get $bit data]
    set directions [dict get $options directions]
    lappend lines "vdriven driven_source 0 [data_wave $vdd 0]" \
        [instance_line driven [list driver $driver [dict create A source Y $data]] [dict get $ports $driver] $directions] \
        "vstiff stiff_source 0 [data_wave $vdd 1]" \
        "rstiff stiff_source [node stiff $data] $register::stiff_resistance"
    foreach circuit $register::circuits {
        lappend lines "" "* $circuit copy"
        foreach instance [dict get $bit instances] {
            lappend lines [instance_line $circuit $instance [dict get $ports [lindex $instance 1]] $directions]
        }
    }

    lappend lines "" ".control" "set num_threads=1" \
        "tran [seconds $register::step] [seconds [end_time]] 0 [seconds $register::most]" \
        "let t_end = time\[length(time) - 1\] * 1e9" "echo \"register end \$&t_end\""
    set n 0
    foreach circuit $register::circuits {
        foreach net [dict get $bit judged] {
            for {set k 0} {$k < [llength $register::words]} {incr k} {
                lappend lines "meas tran level$n find v([node $circuit $net]) at=[seconds [read_time $k]]" \
                    "echo \"register level $circuit $net $k \$&level$n\""
                incr n
            }
        }
    }
    lappend lines "echo \"register done\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The level of every judged net at every read, by copy, net and word.
# Every line must be whole, and the transient must have reached its end.
proc register::read_output {text} {
    set fields {end {0 1} level {3 1}}
    set levels {}
    set reached ""
    foreach line [bench::read_lines $text register $fields] {
        lassign $line kind label values whole number
        if {!$whole} {
            error [bench::short_line $kind $label $values $fields $number]
        } elseif {$kind eq "end"} {
            set reached [expr {[lindex $values 0] * 1e-9}]
        } else {
            dict set levels $label [lindex $values 0]
        }
    }
    if {$reached eq ""} {
        error "ngspice's output has no end line, so how far the transient ran is not known"
    }
    if {$reached < [end_time] - 1e-13} {
        error "the transient ended at [format %.3f [expr {$reached * 1e9}]] ns, before its end at [format %.3f [expr {[end_time] * 1e9}]] ns"
    }
    return $levels
}

# whether a level reads as the written value
proc register::right {level value vdd} {
    expr {abs($level - ($value ? $vdd : 0.0)) <= $register::rail_share * $vdd}
}

# The wrong bits of one copy, by net, each a list of {WORD LEVEL}. Every
# judged net must have a level at every read.
proc register::wrong {levels circuit judged vdd} {
    set found {}
    foreach net $judged {
        dict set found $net {}
        set k 0
        foreach value $register::words {
            set label [list $circuit $net $k]
            if {![dict exists $levels $label]} {
                error "no level of $net on the $circuit copy at word $k in ngspice's output"
            }
            set level [dict get $levels $label]
            if {![right $level $value $vdd]} {
                dict lappend found $net [list $k $level]
            }
            incr k
        }
    }
    return $found
}

# corner, conditions, models, netlists, paths and folder of a run, from
# the arguments, or from signoff's environment when no corner is given
proc register::options {argv environment root} {
    set corner ""
    set given [bench::arguments $argv {--corner --block --folder}]
    dict with given {}

    if {$corner ne ""} {
        set setting [bench::corner_setting $corner]
        dict with setting {}
        set netlists [dict map {cell path} $register::extracted {file join $root $path}]
        if {![info exists folder]} {
            set folder [file join $root build register $corner]
        }
    } elseif {[dict exists $environment SIGNOFF_CORNER]} {
        set setting [bench::signoff_setting $environment]
        dict with setting {}
        set netlists [dict map {cell path} $register::extracted {set netlist}]
    } else {
        error usage
    }
    if {![info exists block]} {
        set block [file join $root $register::block]
    }
    return [dict create corner $corner conditions $conditions models $models netlists $netlists \
        block $block lef [file join $root $register::lef] folder $folder]
}

# Prints the figures of one run, and fails where one is missing.
proc register::bench {options} {
    set module [read_verilog [dict get $options block] $register::top]
    set directions [read_directions [dict get $options lef]]
    dict set options directions $directions
    set bit [cone $module $directions $register::bit]
    set vdd [dict get $options conditions vdd]
    set levels [read_output [bench::run [file join [dict get $options folder] bit] [deck $options $bit]]]

    set judged [dict get $bit judged]
    puts "words = [llength $register::words]"
    puts "captured_bits = [expr {[llength $register::words] * [llength $judged]}]"
    puts "clock_period_ns = [format %.1f [expr {$register::period * 1e9}]]"
    foreach circuit $register::circuits {
        set count 0
        dict for {net misses} [wrong $levels $circuit $judged $vdd] {
            incr count [llength $misses]
            foreach miss $misses {
                lassign $miss k level
                puts "note: $circuit copy, word $k ([lindex $register::words $k]): $net reads [format %.3f $level] V"
            }
            if {$circuit eq "driven"} {
                puts "wrong_[string map {[ _ ] {}} $net] = [llength $misses]"
            }
        }
        puts "[expr {$circuit eq "driven" ? "" : "${circuit}_"}]wrong_bits = $count"
    }
    return 0
}

proc register::main {argv} {
    bench::main benches/register/register.tcl {[--corner CORNER] [--block PATH] [--folder PATH]} \
        register::options register::bench $argv $::root
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [register::main $argv]
}
