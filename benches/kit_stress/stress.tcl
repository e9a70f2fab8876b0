set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {library function deck measure liberty} {
    source [file join $root char $part.tcl]
}
source [file join $root benches ngspice.tcl]

namespace eval stress {
    variable library kitref
    variable base inv_1
    variable corners {tt_025C_1v80 ss_100C_1v60}

    # input slew and load of each point, as 1-based indexes of the kit's tables
    variable points {{4 4} {7 7}}
    variable arcs {cell_rise cell_fall rise_transition fall_transition}

    # the run without stress and the characteriser's table, greatest gap in percent
    variable agreement 2.0

    # a stressed figure closer than this to the unstressed one, in percent, is unchanged
    variable unchanged 0.1

    # The median effect of the stress on an edge's figures must lie between
    # these fractions of the change that the on-current of the device
    # driving that edge predicts. The input ramp's share of a delay does
    # not move with the current, so the effect is smaller than the estimate.
    variable estimate_bounds {0.5 1.0}

    # The kit's models carry .option scale=1u, and ngspice scales sa, sb
    # and sd by it like w and l, so the CDL's figures in um reach the
    # device in metres.
    variable scale 1e-6
}

# netlist lines, continuations joined
proc stress::joined_lines {text} {
    regsub -all {\n\+} $text " " text
    split $text \n
}

# each M or X device card of one .subckt, as its line's index and its words
proc stress::device_cards {text name source} {
    set inside 0
    set found 0
    set cards {}
    set index 0
    foreach line [joined_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set found 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match {[mx]*} $first]} {
            lappend cards [list $index $words]
        }
        incr index
    }
    if {!$found} {
        error "$source: no .subckt $name"
    }
    if {$cards eq ""} {
        error "$source: $name has no devices"
    }
    return $cards
}

# the model of an X card, the word before the first parameter
proc stress::card_model {words} {
    lindex $words [expr {[lsearch -glob $words *=*] - 1}]
}

# numbers of the given keys of a device card, by key
proc stress::card_values {words keys what} {
    set values {}
    foreach key $keys {
        set found [lsearch -inline -glob $words $key=*]
        set value [string range $found [string length $key=] end]
        if {$found eq "" || ![char::number $value]} {
            error "device [lindex $words 0]$what has no number for $key"
        }
        dict set values $key $value
    }
    return $values
}

# sa, sb and sd of each device model of one cell of the kit's CDL, in um
proc stress::cdl_stress {text name source} {
    set stress {}
    foreach card [device_cards $text $name $source] {
        set words [lindex $card 1]
        set model sky130_fd_pr__[lindex $words 5]
        if {[catch {card_values $words {sa sb sd} " of $name"} values]} {
            error "$source: $values"
        }
        if {[dict exists $stress $model] && [dict get $stress $model] ne $values} {
            error "$source: the $model devices of $name differ in sa, sb or sd"
        }
        dict set stress $model $values
    }
    return $stress
}

# The extracted netlist with each device given its model's stress, and the
# device instances as {NAME MODEL}.
proc stress::stressed_netlist {text name stress source} {
    set lines [joined_lines $text]
    set devices {}
    foreach card [device_cards $text $name $source] {
        lassign $card index words
        set model [card_model $words]
        if {![string match sky130_fd_pr__*fet* $model]} {
            error "$source: $name holds [lindex $words 0] of $model, which is no MOS device"
        }
        if {![dict exists $stress $model]} {
            error "$source: the CDL gives no stress for the $model device [lindex $words 0]"
        }
        if {[lsearch -glob $words sa=*] >= 0} {
            error "$source: device [lindex $words 0] has its stress already"
        }
        dict with stress $model {
            lset lines $index "[lindex $lines $index] sa=$sa sb=$sb sd=$sd"
        }
        lappend devices [list [string tolower [lindex $words 0]] $model]
    }
    return [list [join $lines \n] $devices]
}

# W and L of each device model in the .subckt of an extracted netlist
proc stress::sizes {text name source} {
    set sizes {}
    foreach card [device_cards $text $name $source] {
        set words [lindex $card 1]
        set model [card_model $words]
        if {[catch {card_values $words {w l} ""} values]} {
            error "$source: $values"
        }
        set size [dict values $values]
        if {[dict exists $sizes $model] && [dict get $sizes $model] ne $size} {
            error "$source: the $model devices of $name differ in W or L"
        }
        dict set sizes $model $size
    }
    return $sizes
}

# on-current deck, gate and drain at the supply
proc stress::current_deck {corner sizes stress} {
    set conditions [char::corner $corner]
    dict with conditions {}
    set lines [list "* on-current of the kit's inv_1 devices at $corner, written by benches/kit_stress/stress.tcl"]
    lappend lines {*}[char::model_lines $process] ".temp $temp" "vdd vdd 0 $vdd"
    set probes {}
    set index 0
    dict for {model size} $sizes {
        lassign $size w l
        foreach variant {without with} {
            set device "$model w=$w l=$l"
            if {$variant eq "with"} {
                dict with stress $model {
                    append device " sa=$sa sb=$sb sd=$sd"
                }
            }
            if {[string match *nfet* $model]} {
                lappend lines "x$index d$index vdd 0 0 $device" "v$index d$index 0 $vdd"
            } else {
                lappend lines "x$index d$index 0 vdd vdd $device" "v$index d$index 0 0"
            }
            lappend probes "let current = abs(i(v$index))" "echo \"current $model $variant \$&current\""
            incr index
        }
    }
    lappend lines ".control" "op" {*}$probes "echo \"uxret done\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# on-current ratio, with stress to without, of each model
proc stress::current_ratios {text sizes} {
    set currents {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "current"} {
            continue
        }
        if {[llength $words] != 4 || ![char::number [lindex $words 3]] || [lindex $words 3] <= 0} {
            error "garbled current line in ngspice's output: $line"
        }
        dict set currents [lindex $words 1] [lindex $words 2] [lindex $words 3]
    }
    if {[string first "uxret done" $text] < 0} {
        error "the ngspice output ends before 'uxret done', so the run was cut short"
    }
    set ratios {}
    foreach model [dict keys $sizes] {
        foreach variant {without with} {
            if {![dict exists $currents $model $variant]} {
                error "no current of $model $variant stress in ngspice's output"
            }
        }
        dict set ratios $model [expr {[dict get $currents $model with] / [dict get $currents $model without]}]
    }
    return $ratios
}

# The change of an edge's figures that its driving device's current
# predicts, in percent, with the delay taken as inversely proportional
# to the current. The p device drives the rising output.
proc stress::estimate {ratios edge} {
    set polarity [expr {$edge eq "rise" ? "pfet" : "nfet"}]
    set found [dict filter $ratios key *${polarity}*]
    if {[dict size $found] != 1} {
        error "[dict size $found] $polarity models drive the $edge, where the estimate takes one"
    }
    return [expr {(1.0 / [lindex [dict values $found] 0] - 1.0) * 100.0}]
}

# whether a measured effect lies within the bounds of its estimate
proc stress::agrees {effect estimate} {
    variable estimate_bounds
    if {abs($estimate) < 1.0} {
        error "the estimate of [format %.2f $estimate] % is too small to compare an effect with"
    }
    lassign $estimate_bounds low high
    set fraction [expr {$effect / $estimate}]
    expr {$fraction >= $low && $fraction <= $high}
}

# one cell group of a Liberty file, cut out so that a whole library need not be parsed
proc stress::cell_group {text name source} {
    if {![regexp -indices "cell\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\x7b" $text match]} {
        error "$source: no cell $name"
    }
    set position [lindex $match 1]
    set depth 1
    while {$depth > 0} {
        set open [string first "\{" $text [expr {$position + 1}]]
        set close [string first "\}" $text [expr {$position + 1}]]
        if {$close < 0} {
            error "$source: the cell $name is not closed, so the text is cut off"
        }
        if {$open >= 0 && $open < $close} {
            incr depth
            set position $open
        } else {
            incr depth -1
            set position $close
        }
    }
    return [lindex [char::parse_liberty [string range $text [lindex $match 0] $position] $source] 0]
}

# the delay and slew tables of the timing group from related to pin, by arc
proc stress::tables {group pin related source} {
    variable arcs
    set name [lindex $group 2 0]
    set pins [char::groups [lindex $group 3] pin $pin]
    if {[llength $pins] != 1} {
        error "$source: $name has no pin $pin"
    }
    set timing {}
    foreach candidate [char::groups [lindex $pins 0 3] timing] {
        if {![catch {char::attribute [lindex $candidate 3] related_pin} found] && $found eq $related} {
            set timing [lindex $candidate 3]
        }
    }
    if {$timing eq ""} {
        error "$source: $name has no timing from $related to $pin"
    }
    set tables {}
    foreach arc $arcs {
        set found [char::groups $timing $arc]
        if {[llength $found] != 1} {
            error "$source: $name has no $arc table from $related to $pin"
        }
        if {[catch {char::table_values [lindex $found 0]} values]} {
            error "$source: $name: $values"
        }
        dict set tables $arc $values
    }
    return $tables
}

# the index of a value in a table's index, which must hold it to five figures
proc stress::position {index value what source} {
    set i 0
    foreach point $index {
        if {abs($point - $value) <= 1e-5 * abs($value)} {
            return $i
        }
        incr i
    }
    error "$source: $what $value is no index point of the table ([join $index {, }])"
}

proc stress::entry {table slew load source} {
    lassign $table slews loads rows
    set row [position $slews $slew "input slew" $source]
    set column [position $loads $load load $source]
    return [lindex $rows $row $column]
}

proc stress::error_percent {value reference} {
    if {![char::number $value] || ![char::number $reference] || $reference <= 0} {
        error "no percent error of $value against $reference"
    }
    return [expr {($value - $reference) / double($reference) * 100.0}]
}

proc stress::median {values} {
    if {$values eq ""} {
        error "no median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set half [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $half]
    }
    return [expr {([lindex $sorted [expr {$half - 1}]] + [lindex $sorted $half]) / 2.0}]
}

# the Liberty thresholds of the kit must be the characteriser's
proc stress::check_thresholds {text source} {
    set wanted [dict create slew_derate_from_library 1]
    dict for {key value} $char::thresholds {
        set names [dict get {delay {input_threshold output_threshold} slew_lower slew_lower_threshold
            slew_upper slew_upper_threshold} $key]
        foreach name $names {
            foreach edge {rise fall} {
                dict set wanted ${name}_pct_$edge $value
            }
        }
    }
    dict for {name value} $wanted {
        if {![regexp "\\m$name\\s*:\\s*(\[-+.0-9eE\]+)\\s*;" $text match found]} {
            error "$source: no $name"
        }
        if {$found != $value} {
            error "$source: $name is $found where the characteriser takes $value"
        }
    }
}

# ngspice lines that print sa, sb and sd of each device as the model took them
proc stress::device_lines {devices} {
    set lines {}
    foreach device $devices {
        lassign $device name model
        set instance "@m.xcell.$name.m$model"
        foreach key {sa sb sd} {
            lappend lines "let stress_$key = $instance\[$key\]"
        }
        lappend lines "echo \"device $name \$&stress_sa \$&stress_sb \$&stress_sd\""
    }
    return $lines
}

# The deck of the characteriser for the cell at the given slews and loads.
# The table's greatest load stays in the deck, because the characteriser
# scales its hold and time step by it.
proc stress::deck {cell slews loads devices title} {
    dict set cell slews [lsort -real -unique $slews]
    dict set cell loads [lsort -real -unique [concat $loads [lindex [dict get $cell loads] end]]]
    set text [char::deck $cell]
    set last "echo \"uxret done\"\n"
    if {[string first $last $text] < 0} {
        error "the characteriser's deck has no line $last"
    }
    set text [string map [list $last "[join [device_lines $devices] \n]\n$last"] $text]
    set text "* $title\n[string range $text [expr {[string first \n $text] + 1}] end]"
    return [list $cell $text]
}

# The tables of one run, by the characteriser's reader. Every device must
# have taken the given stress, or none where the stress is empty.
proc stress::measures {text cell devices stress} {
    variable scale
    set run [char::read_run $text $cell]
    set arcs [dict get $cell arcs]
    if {[llength $arcs] != 1} {
        error "[dict get $cell name] has [llength $arcs] arcs, where the bench takes one"
    }
    set tables [char::arc_tables $run $cell [lindex $arcs 0]]

    set took {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "device"} {
            continue
        }
        if {[llength $words] != 5 || ![char::number [lindex $words 2]] || ![char::number [lindex $words 3]]
            || ![char::number [lindex $words 4]]} {
            error "garbled device line in ngspice's output: $line"
        }
        dict set took [lindex $words 1] [lrange $words 2 4]
    }
    foreach device $devices {
        lassign $device name model
        if {![dict exists $took $name]} {
            error "no device line for $name in ngspice's output"
        }
        foreach key {sa sb sd} value [dict get $took $name] {
            set expected [expr {$stress eq "" ? 0 : [dict get $stress $model $key] * $scale}]
            if {abs($value - $expected) > 1e-6 * abs($expected) + 1e-15} {
                error "device $name took $key = $value m, not $expected m"
            }
        }
    }
    return $tables
}

# a figure of the run's tables at one slew and load, in ns
proc stress::figure {cell tables arc slew load} {
    set row [position [dict get $cell slews] $slew "input slew" "the deck"]
    set column [position [dict get $cell loads] $load load "the deck"]
    return [lindex [dict get $tables $arc] [expr {$row * [llength [dict get $cell loads]] + $column}]]
}

proc stress::signed {value} {
    set text [format %+.1f $value]
    if {$text eq "-0.0"} {
        return +0.0
    }
    return $text
}

# every figure of both corners, as rows of corner, point, arc, kit, without, with, characteriser
proc stress::study {root} {
    variable library
    variable base
    variable corners
    variable points
    variable arcs
    set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
    set name [dict get [char::library $library] prefix]$base
    set out $root/build/kit_stress

    set cdl $kit/cdl/sky130_fd_sc_hd.cdl
    set stress [cdl_stress [bench::read_text $cdl "the kit's CDL"] $name $cdl]
    set extracted $root/build/extracted/$name.spice
    set source_text [bench::read_text $extracted "the extracted netlist"]
    set sizes [sizes $source_text $name $extracted]
    lassign [stressed_netlist $source_text $name $stress $extracted] text devices
    file mkdir $out
    set stressed $out/$name.stressed.spice
    set handle [open $stressed w]
    puts $handle $text
    close $handle

    set rows {}
    set ratios {}
    foreach corner $corners {
        set output [bench::run $out/$corner/current [current_deck $corner $sizes $stress]]
        if {[catch {current_ratios $output $sizes} found]} {
            error "$corner on-current: $found (in $out/$corner/current/ngspice.out)"
        }
        dict set ratios $corner $found

        set kit_liberty $kit/lib/sky130_fd_sc_hd__$corner.lib
        set text [bench::read_text $kit_liberty "the kit's Liberty"]
        check_thresholds $text $kit_liberty
        set kit_tables [tables [cell_group $text $name $kit_liberty] Y A $kit_liberty]
        set own_liberty $root/build/lib/${library}__$corner.lib
        set text [bench::read_text $own_liberty "the characteriser's Liberty"]
        set own_tables [tables [cell_group $text $name $own_liberty] Y A $own_liberty]

        set chosen {}
        set cell [char::describe $library $base $corner $extracted]
        foreach point $points {
            lassign $point row column
            lappend chosen [list [lindex [dict get $cell slews] $row-1] [lindex [dict get $cell loads] $column-1]]
        }
        set slews [lmap point $chosen {lindex $point 0}]
        set loads [lmap point $chosen {lindex $point 1}]

        set figures {}
        foreach variant {without with} netlist [list $extracted $stressed] given [list {} $stress] {
            set cell [char::describe $library $base $corner $netlist]
            lassign [deck $cell $slews $loads $devices "$name at $corner, $variant stress, written by benches/kit_stress/stress.tcl"] cell text
            set output [bench::run $out/$corner/$variant $text]
            if {[catch {measures $output $cell $devices $given} tables]} {
                error "$corner $variant stress: $tables (in $out/$corner/$variant/ngspice.out)"
            }
            dict set figures $variant [list $cell $tables]
        }

        foreach point $points slew_load $chosen {
            lassign $slew_load slew load
            foreach arc $arcs {
                set row [list $corner [join $point ,] $slew $load $arc \
                    [entry [dict get $kit_tables $arc] $slew $load $kit_liberty]]
                foreach variant {without with} {
                    lassign [dict get $figures $variant] cell tables
                    lappend row [figure $cell $tables $arc $slew $load]
                }
                lappend row [entry [dict get $own_tables $arc] $slew $load $own_liberty]
                lappend rows $row
            }
        }
    }
    return [list $name $stress $rows $ratios]
}

# the report's lines, and whether the cross-check agrees
proc stress::report {name stress rows ratios} {
    variable agreement
    variable unchanged
    set lines [list "$name as signoff extract writes it, without and with the stress of the kit's CDL"]
    dict for {model values} $stress {
        lappend lines "  $model: sa [dict get $values sa] um, sb [dict get $values sb] um, sd [dict get $values sd] um"
    }

    lappend lines "" "figures in ns, errors against the kit's table in percent"
    set format "%-13s %-6s %-10s %-12s %-16s %8s %8s %8s %10s %7s"
    lappend lines [format $format corner point "slew ns" "load pF" arc kit without with "without %" "with %"]
    set errors {}
    set effects {}
    set changed 0
    foreach row $rows {
        lassign $row corner point slew load arc kit without with
        set before [error_percent $without $kit]
        set after [error_percent $with $kit]
        set effect [error_percent $with $without]
        set edge [expr {[string match *rise* $arc] ? "rise" : "fall"}]
        dict lappend errors "$corner $edge without" $before
        dict lappend errors "$corner $edge with" $after
        dict lappend effects "$corner $edge" $effect
        dict lappend effects $edge $effect
        if {abs($effect) >= $unchanged} {
            incr changed
        }
        lappend lines [format $format $corner $point $slew $load $arc [format %.4f $kit] \
            [format %.4f $without] [format %.4f $with] [signed $before] [signed $after]]
    }

    lappend lines "" "medians in percent, of the cell and transition figures of both points"
    set format "%-13s %-5s %16s %13s %19s"
    lappend lines [format $format corner edge "error without" "error with" "effect of stress"]
    foreach key [dict keys $effects "* *"] {
        lassign $key corner edge
        lappend lines [format $format $corner $edge [signed [median [dict get $errors "$key without"]]] \
            [signed [median [dict get $errors "$key with"]]] [signed [median [dict get $effects $key]]]]
    }
    foreach edge {rise fall} {
        lappend lines "median effect of stress on the $edge figures of both corners: [signed [median [dict get $effects $edge]]] %"
    }
    foreach key [dict keys $errors "* fall with"] {
        set corner [lindex $key 0]
        set faster 0
        foreach value [dict get $errors $key] {
            if {$value < 0} {
                incr faster
            }
        }
        lappend lines "$corner fall with stress: $faster of [llength [dict get $errors $key]] figures below the kit's table"
    }
    if {$changed == 0} {
        error "the stress reached every device but changed no figure by $unchanged % or more"
    }

    lappend lines "" "effect of stress against the estimate from the driving device's on-current"
    set format "%-13s %-5s %-32s %14s %10s %9s %8s"
    lappend lines [format $format corner edge device "current ratio" estimate effect fraction]
    set disagree 0
    dict for {corner found} $ratios {
        foreach edge {rise fall} {
            set estimate [estimate $found $edge]
            set effect [median [dict get $effects "$corner $edge"]]
            set model [lindex [dict keys [dict filter $found key [expr {$edge eq "rise" ? "*pfet*" : "*nfet*"}]]] 0]
            if {![agrees $effect $estimate]} {
                incr disagree
            }
            lappend lines [format $format $corner $edge $model [format %.4f [dict get $found $model]] \
                "[signed $estimate] %" "[signed $effect] %" [format %.2f [expr {$effect / $estimate}]]]
        }
    }
    if {$disagree} {
        lappend lines "$disagree effects lie outside [join $stress::estimate_bounds { to }] of their estimate"
    } else {
        lappend lines "every effect lies within [join $stress::estimate_bounds { to }] of its estimate"
    }

    lappend lines "" "cross-check of the run without stress against build/lib/kitref__CORNER.lib"
    set format "%-13s %-6s %-16s %14s %9s %8s"
    lappend lines [format $format corner point arc characteriser without "apart %"]
    set apart 0
    foreach row $rows {
        lassign $row corner point slew load arc kit without with own
        set gap [error_percent $without $own]
        if {abs($gap) > $agreement} {
            incr apart
        }
        lappend lines [format $format $corner $point $arc [format %.4f $own] [format %.4f $without] [signed $gap]]
    }
    if {$apart} {
        lappend lines "$apart of [llength $rows] figures lie more than $agreement % from the characteriser, so the bench does not agree with it"
    } else {
        lappend lines "all [llength $rows] figures lie within $agreement % of the characteriser"
    }
    return [list $lines [expr {$apart == 0 && $disagree == 0}]]
}

proc stress::main {argv} {
    global root
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh benches/kit_stress/stress.tcl"
        return 2
    }
    if {[catch {
        report {*}[study $root]
    } result]} {
        puts stderr "benches/kit_stress/stress.tcl: $result"
        return 1
    }
    lassign $result lines agrees
    set path $root/build/kit_stress/report.txt
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
    puts "report: build/kit_stress/report.txt"
    return [expr {$agrees ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [stress::main $argv]
}
