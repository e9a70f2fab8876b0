namespace eval target {}

proc target::check_template {path table} {
    set entries [dict get $table entries]

    # row of met1 tracks
    set height [height_of $entries row.height]
    set pitch [height_of $entries met1.pitch]
    set tracks [dict get $entries row.met1_tracks value]
    if {$height != $tracks * $pitch} {
        error "$path: row.height [value_of $entries row.height] is not $tracks met1 pitches of [value_of $entries met1.pitch]"
    }
    foreach {offset full} {met1.offset met1.pitch vertical.offset vertical.pitch} {
        if {2 * [height_of $entries $offset] != [height_of $entries $full]} {
            error "$path: $offset [value_of $entries $offset] is not half of $full [value_of $entries $full]"
        }
    }
    if {[height_of $entries vertical.pitch] != [height_of $entries site.width]} {
        error "$path: vertical.pitch is not the site width"
    }

    # rail contacts on the vertical tracks
    set site [height_of $entries site.width]
    if {[height_of $entries rail.contact.pitch] != $site} {
        set line [dict get $entries rail.contact.pitch line]
        error "$path:$line: entry rail.contact.pitch: [value_of $entries rail.contact.pitch] is not the site width [value_of $entries site.width]"
    }
    set centre [expr {2 * [height_of $entries rail.contact.offset] + [height_of $entries mcon.size]}]
    if {$centre != 2 * [height_of $entries vertical.offset]} {
        set line [dict get $entries rail.contact.offset line]
        error "$path:$line: entry rail.contact.offset: [value_of $entries rail.contact.offset] puts the rail contact off the vertical track at [value_of $entries vertical.offset], so a neighbour flipped in x merges it with its own (ct.1_b)"
    }

    # keep-out pairs
    foreach pair [dict get $table pairs] {
        dict with pair {}
        if {[catch {to_nm $rule}]} {
            error "$path:$line: pair: rule $rule is not a length in um"
        }
        foreach a $first {
            foreach b $second {
                foreach layer [list $a $b] {
                    if {![dict exists $entries keepout.$layer]} {
                        error "$path:$line: pair $a $b: no entry keepout.$layer"
                    }
                }
                set keepout_a [value_of $entries keepout.$a]
                set keepout_b [value_of $entries keepout.$b]
                if {![pair_ok $keepout_a $keepout_b $rule]} {
                    error "$path:$line: pair $a $b: keep-outs $keepout_a + $keepout_b are short of $rule ($source)"
                }
            }
        }
    }

    # vertical template
    foreach gap [dict get $table gaps] {
        dict with gap {}
        if {[catch {
            set span [expr {[height_of $entries $high] - [height_of $entries $low]}]
            set least [to_nm $rule]
        } problem]} {
            error "$path:$line: gap $low $high: $problem"
        }
        if {$span < $least} {
            error "$path:$line: gap $low $high: [expr {$span / 1000.0}] um is short of $rule ($source)"
        }
    }

    # scaled hd devices in the device bands
    foreach {polarity band} {n ndevice p pdevice} {
        set room [expr {[height_of $entries band.$band.top] - [height_of $entries band.$band.bottom]}]
        set factor [value_of $entries width_factor.$polarity]
        set scaled [expr {$factor * [height_of $entries source.$band.height]}]
        if {$scaled > $room} {
            set line [dict get $entries width_factor.$polarity line]
            error "$path:$line: entry width_factor.$polarity: $factor takes the hd [value_of $entries source.$band.height] um device to [expr {$scaled / 1000.0}] um, past the [expr {$room / 1000.0}] um band"
        }
    }

    # well taps
    set distance [value_of $entries tap.distance]
    set limit [value_of $entries latchup.distance]
    set worst [tap_worst $distance [value_of $entries site.width]]
    if {$worst > [to_nm $limit] / 1000.0} {
        set line [dict get $entries tap.distance line]
        error "$path:$line: entry tap.distance: $distance lets a diffusion lie $worst um from a tap of its well, past latchup.distance $limit"
    }
}

proc target::value_of {entries name} {
    dict get $entries $name value
}

# Sum of entries and numbers joined by +, in nm.
proc target::height_of {entries operand} {
    set total 0
    foreach term [split $operand +] {
        if {[dict exists $entries $term]} {
            set term [dict get $entries $term value]
        } elseif {![regexp {^[0-9.]+$} $term]} {
            error "no entry $term"
        }
        incr total [to_nm $term]
    }
    return $total
}

# Enclosures {x y} of a column of count diffusion contacts across a device
# of the given height: licon.5c's larger value goes in y where the column
# fits it, and in x where only licon.5a fits in y.
proc target::contact_enclosures {height count} {
    set room [to_nm $height]
    set size [to_nm [get licon.size]]
    set spacing [to_nm [pair_rule mvndiffc mvndiffc]]
    set all_round [get mvdiffc.enclosure]
    set one_axis [get mvdiffc.enclosure_one_axis]
    if {$count < 1} {
        error "a contact column needs at least one contact"
    }
    set column [expr {$count * $size + ($count - 1) * $spacing}]
    if {$column + 2 * [to_nm $one_axis] <= $room} {
        return [list $all_round $one_axis]
    }
    if {$column + 2 * [to_nm $all_round] <= $room} {
        return [list $one_axis $all_round]
    }
    error "$count contacts do not fit across a $height um device"
}

# Two layers facing across a side edge are their keep-outs apart.
proc target::pair_ok {keepout_a keepout_b rule} {
    expr {[to_nm $keepout_a] + [to_nm $keepout_b] >= [to_nm $rule]}
}

# Tap columns of one row as openroad's tapcell places them, in nm from the
# row start: the first and last rows (edge) a tap every distance, inner rows
# every two distances, even rows from one distance in and odd rows from two.
# Each position is snapped down to a site before the next step is added.
proc target::tap_columns {distance row_length site kind} {
    tap_columns_nm [to_nm $distance] [to_nm $row_length] [to_nm $site] $kind
}

proc target::tap_columns_nm {step length site kind} {
    if {$site <= 0 || $step < $site} {
        error "tap distance [expr {$step / 1000.0}] is below one site"
    }
    switch -- $kind {
        edge { set offset $step; set pitch $step }
        even { set offset $step; set pitch [expr {2 * $step}] }
        odd { set offset [expr {2 * $step}]; set pitch [expr {2 * $step}] }
        default { error "unknown row kind $kind" }
    }
    set columns {}
    set limit [expr {$length / $site + 1}]
    for {set x $offset} {$x < $length} {incr x $pitch} {
        set x [expr {$x / $site * $site}]
        lappend columns $x
        if {[llength $columns] > $limit} {
            error "tap columns do not advance at distance [expr {$step / 1000.0}]"
        }
    }
    return $columns
}

# Farthest any point of a row lies from the centre of the nearest tap of its
# well, in um. Flipped rows share wells: the first row's bottom well and the
# last row's top well stand alone, every other well spans two rows.
proc target::tap_reach {distance tap_width row_length {site ""}} {
    if {$site eq ""} {
        set site $tap_width
    }
    set doubled [tap_reach_nm [to_nm $distance] [to_nm $tap_width] [to_nm $row_length] [to_nm $site]]
    expr {$doubled / 2000.0}
}

# in doubled nm, to keep half gaps whole
proc target::tap_reach_nm {step width length site} {
    set worst 0
    foreach well {edge {edge odd} {edge even} {even odd}} {
        set centres {}
        foreach kind $well {
            foreach x [tap_columns_nm $step $length $site $kind] {
                lappend centres [expr {2 * $x + $width}]
            }
        }
        if {![llength $centres]} {
            error "a row of [expr {$length / 1000.0}] um gets no tap at distance [expr {$step / 1000.0}]"
        }
        set centres [lsort -integer -unique $centres]

        set far [lindex $centres 0]
        set end [expr {2 * $length - [lindex $centres end]}]
        if {$end > $far} {
            set far $end
        }
        foreach left [lrange $centres 0 end-1] right [lrange $centres 1 end] {
            set half [expr {($right - $left) / 2}]
            if {$half > $far} {
                set far $half
            }
        }
        if {$far > $worst} {
            set worst $far
        }
    }
    return $worst
}

# Worst reach over row lengths from the shortest row that holds a tap
# through four inner tap pitches, one site at a time.
proc target::tap_worst {distance tap_width {site ""}} {
    if {$site eq ""} {
        set site $tap_width
    }
    set step [to_nm $distance]
    set width [to_nm $tap_width]
    set site [to_nm $site]
    set first [expr {$step / $site * $site + $site}]
    set count [expr {8 * $step / $site + 4}]
    set worst 0
    for {set k 0} {$k < $count} {incr k} {
        set reach [tap_reach_nm $step $width [expr {$first + $k * $site}] $site]
        if {$reach > $worst} {
            set worst $reach
        }
    }
    expr {$worst / 2000.0}
}

# Every name of every layer type in the kit's Magic technology, as Magic
# lists them. Magic itself takes any unique prefix, so its own lookup is
# too loose to prove that a name exists.
proc target::magic_types {} {
    set rcfile [kit_file libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        error "$rcfile: cannot read it"
    }
    set handle [file tempfile script uxret_types.tcl]
    puts $handle {puts "uxret: layer names"; tech layers; puts "uxret: end"; quit -noprompt}
    close $handle
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1
    } output]
    file delete $script
    if {$status} {
        error "magic: $output"
    }

    set names {}
    set inside 0
    foreach line [split $output \n] {
        switch -- $line {
            "uxret: layer names" { set inside 1; continue }
            "uxret: end" { break }
        }
        if {$inside && [regexp {^\s+(\S.*)$} $line -> listed]} {
            lappend names {*}[lsearch -all -inline -not -exact [split $listed " "] or]
        }
    }
    if {![llength $names]} {
        error "magic listed no layer types"
    }
    lsort -unique $names
}

proc target::unknown_types {names} {
    set known [magic_types]
    lmap name $names {
        if {$name in $known} continue
        set name
    }
}
