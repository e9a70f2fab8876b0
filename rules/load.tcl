namespace eval target {
    variable here [file dirname [file normalize [info script]]]

    # every entry of the table and its unit
    variable required {
        grid um
        row.height um  row.met1_tracks count  met1.pitch um  met1.offset um
        vertical.pitch um  vertical.offset um
        site.name name  site.width um  site.class text  site.symmetry text
        rail.layer name  rail.width um  rail.vpwr.edge name  rail.vgnd.edge name
        rail.contact.offset um  rail.contact.pitch um
        pin.layer name  pin.crossings count
        device.nfet name  device.pfet name  gate.length um  gate.width um
        source.ndevice.height um  source.pdevice.height um
        width_factor.n ratio  width_factor.p ratio
        width.poly um  width.locali um  width.metal1 um  area.locali um2  area.metal1 um2
        licon.size um  mcon.size um  mcon.enclosure um  mcon.enclosure_one_axis um
        li.enclosure_one_axis um  polycont.enclosure_one_axis um
        via.size um  via.enclosure um  via.enclosure_one_axis um
        mvdiffc.enclosure um  mvdiffc.enclosure_one_axis um  tapc.enclosure um
        mvdiff.width um  mvdiff.spacing um  mvtap.spacing um
        mvndiff.to_mvpsubdiff um  mvndiff.to_nwell um  mvpsubdiff.to_nwell um
        nwell.over_mvpdiff um  nwell.over_mvnsubdiff um
        nwell.width um  nwell.bottom um  nwell.top_extension um  nwell.side_overhang um
        band.ptap.bottom um  band.ptap.top um  band.ndevice.bottom um  band.ndevice.top um
        band.pdevice.bottom um  band.pdevice.top um  band.ntap.bottom um  band.ntap.top um
        implant.lower um  implant.middle um  implant.upper um
        npc.bottom um  npc.top um  polycont.low um  polycont.high um
        hvntm.bottom um  hvntm.top um
        hvi.side_extension um  hvi.top_extension um  hvi.bottom_extension um
        keepout.mvpdiff um  keepout.mvpmos um  keepout.mvpdiffc um
        keepout.mvndiff um  keepout.mvnmos um  keepout.mvndiffc um
        keepout.mvnsubdiff um  keepout.mvpsubdiff um
        keepout.mvnsubdiffcont um  keepout.mvpsubdiffcont um
        keepout.poly um  keepout.polycont um  keepout.locali um  keepout.viali um
        keepout.metal1 um
        lef.class.logic text  lef.class.tap text  lef.class.fill text
        latchup.distance um  tap.distance um
    }

    # source types that the layer map must cover
    variable required_maps {
        ndiff pdiff ndiffc pdiffc nsubdiff psubdiff nsubdiffcont psubdiffcont
        nmos scnmos nmoslvt pmos pmoshvt pmoslvt pmosmvt scpmos scpmoshvt
    }

    variable entries {}
    variable maps {}
    variable pairs {}
    variable gaps {}
    variable kit {}
    variable line 0
}

source [file join $target::here checks.tcl]

proc target::load {path} {
    variable entries
    variable maps
    variable pairs
    variable gaps
    variable kit
    variable staged

    set staged [dict create entries {} maps {} pairs {} gaps {}]
    evaluate $path {
        entry target::declare_entry
        map target::declare_map
        pair target::declare_pair
        gap target::declare_gap
    } ::target::line

    check_entries $path $staged
    resolve_rules $path
    check_template $path $staged
    set source_row [read_source_row]

    set entries [dict get $staged entries]
    set maps [dict get $staged maps]
    set pairs [dict get $staged pairs]
    set gaps [dict get $staged gaps]
    set kit $source_row
    return $path
}

# declarations

proc target::declare_entry {args} {
    variable staged
    set where [where]
    if {[llength $args] != 4} {
        error "entry [lindex $args 0]: expects NAME VALUE UNIT SOURCE, got [llength $args] words"
    }
    lassign $args name value unit source
    if {[dict exists $staged entries $name]} {
        set first [dict get $staged entries $name line]
        error "entry $name: declared again (first at line $first)"
    }
    dict set staged entries $name [dict create value $value unit $unit source $source line $where]
}

proc target::declare_map {args} {
    variable staged
    if {[llength $args] != 2} {
        error "map [lindex $args 0]: expects FROM TO, got [llength $args] words"
    }
    lassign $args from to
    if {[dict exists $staged maps $from]} {
        error "map $from: declared again"
    }
    dict set staged maps $from $to
}

proc target::declare_pair {args} {
    declare_row pair {LAYERS LAYERS RULE SOURCE} {first second rule source} $args
}

proc target::declare_gap {args} {
    declare_row gap {LOW HIGH RULE SOURCE} {low high rule source} $args
}

proc target::declare_row {kind words fields values} {
    variable staged
    if {[llength $values] != [llength $fields]} {
        error "$kind [lindex $values 0]: expects $words, got [llength $values] words"
    }
    set row [dict create line [where]]
    foreach field $fields value $values {
        dict set row $field $value
    }
    dict lappend staged ${kind}s $row
}

# A pair or gap row may name an entry as its rule, so that the table holds
# each length once.
proc target::resolve_rules {path} {
    variable staged
    foreach kind {pairs gaps} {
        set rows {}
        foreach row [dict get $staged $kind] {
            set rule [dict get $row rule]
            if {[dict exists $staged entries $rule]} {
                set entry [dict get $staged entries $rule]
                if {[dict get $entry unit] ne "um"} {
                    error "$path:[dict get $row line]: [string trimright $kind s] rule $rule: entry is in [dict get $entry unit], not um"
                }
                dict set row rule [dict get $entry value]
            }
            lappend rows $row
        }
        dict set staged $kind $rows
    }
}

proc target::where {} {
    variable line
    return $line
}

# Evaluates a file of declarations in an interpreter that knows only the
# given commands, one command at a time so that line_variable holds the line
# of the one running.
proc target::evaluate {path commands line_variable} {
    upvar #0 $line_variable line
    if {[catch {open $path} handle]} {
        error "$path: cannot read it ($handle)"
    }
    set text [read $handle]
    close $handle

    set child [interp create -safe]
    foreach command [$child eval {info commands}] {
        interp hide $child $command
    }
    foreach space [interp invokehidden $child namespace children ::] {
        interp invokehidden $child namespace delete $space
    }
    dict for {command target} $commands {
        interp alias $child $command {} $target
    }

    set chunk ""
    set start 1
    set number 0
    set status ok
    foreach text_line [split $text \n] {
        incr number
        append chunk $text_line \n
        if {![info complete $chunk]} {
            continue
        }
        set line $start
        if {[catch {interp eval $child $chunk} message]} {
            set status "$path:$start: $message"
            break
        }
        set chunk ""
        set start [expr {$number + 1}]
    }
    interp delete $child
    if {$status eq "ok" && [string trim $chunk] ne ""} {
        set status "$path:$start: unfinished command"
    }
    if {$status ne "ok"} {
        error $status
    }
}

# entry checks

proc target::check_entries {path table} {
    variable required
    variable required_maps
    set entries [dict get $table entries]

    dict for {name fields} $entries {
        if {![dict exists $required $name]} {
            error "$path:[dict get $fields line]: entry $name: not an entry of the rule table"
        }
    }
    dict for {name unit} $required {
        if {![dict exists $entries $name]} {
            error "$path: entry $name: missing"
        }
    }

    set grid [dict get $entries grid value]
    if {[catch {to_nm $grid} grid_nm] || $grid_nm <= 0} {
        error "$path:[dict get $entries grid line]: entry grid: $grid is not a length in um"
    }
    dict for {name fields} $entries {
        dict with fields {
            if {$unit ne [dict get $required $name]} {
                error "$path:$line: entry $name: unit $unit, expected [dict get $required $name]"
            }
            if {[catch {check_value $value $unit $grid_nm} problem]} {
                error "$path:$line: entry $name: $problem"
            }
        }
    }

    set maps [dict get $table maps]
    foreach from $required_maps {
        if {![dict exists $maps $from]} {
            error "$path: map $from: missing"
        }
    }
    dict for {from to} $maps {
        if {$from ni $required_maps} {
            error "$path: map $from: not a source type of the rule table"
        }
    }
}

proc target::check_value {value unit grid_nm} {
    switch -- $unit {
        um {
            set grid [expr {$grid_nm / 1000.0}]
            if {![regexp {^[0-9]+(\.[0-9]*)?$} $value]} {
                error "$value is not a length in um"
            }
            if {[catch {to_nm $value} nm] || $nm % $grid_nm != 0} {
                error "$value is off the $grid um grid"
            }
        }
        um2 {
            if {![regexp {^[0-9]+\.[0-9]{1,6}$} $value] || $value <= 0} {
                error "$value is not an area in um2"
            }
        }
        count {
            if {![regexp {^[0-9]+$} $value]} {
                error "$value is not a count"
            }
        }
        ratio {
            if {![string is double -strict $value] || $value <= 0} {
                error "$value is not a positive number"
            }
        }
        name {
            if {![regexp {^[A-Za-z0-9_.]+$} $value]} {
                error "'$value' is not a name"
            }
        }
        text {
            if {[string trim $value] eq ""} {
                error "empty text"
            }
        }
        default {
            error "unknown unit $unit"
        }
    }
}

# A length as a whole number of nanometres, read from its decimal text so
# that no binary fraction creeps in.
proc target::to_nm {value} {
    if {![regexp {^(-?)([0-9]+)(?:\.([0-9]*))?$} $value -> sign whole fraction]} {
        error "$value is not a decimal number"
    }
    set fraction [string trimright $fraction 0]
    if {[string length $fraction] > 3} {
        error "$value is finer than 1 nm"
    }
    set fraction [string range ${fraction}000 0 2]
    set nm [expr {[scan $whole %d] * 1000 + [scan $fraction %d]}]
    if {$sign eq "-"} {
        set nm [expr {-$nm}]
    }
    return $nm
}

# accessors

proc target::get {name} {
    variable entries
    if {![dict exists $entries $name]} {
        error "rule table: no entry $name (is the table loaded?)"
    }
    dict get $entries $name value
}

proc target::source {name} {
    variable entries
    get $name
    dict get $entries $name source
}

proc target::unit {name} {
    variable entries
    get $name
    dict get $entries $name unit
}

# a length in grid units
proc target::units {name} {
    expr {[to_nm [get $name]] / [to_nm [get grid]]}
}

# the greatest rule of the pair rows that face layer a with layer b
proc target::pair_rule {a b} {
    variable pairs
    set greatest ""
    foreach pair $pairs {
        dict with pair {
            if {($a in $first && $b in $second) || ($b in $first && $a in $second)} {
                if {$greatest eq "" || [to_nm $rule] > [to_nm $greatest]} {
                    set greatest $rule
                }
            }
        }
    }
    if {$greatest eq ""} {
        error "rule table: no pair row for $a and $b"
    }
    return $greatest
}

# whole sites that hold a length in um
proc target::sites_for {length} {
    set site [to_nm [get site.width]]
    set nm [to_nm $length]
    if {$nm <= 0} {
        error "$length um holds no site"
    }
    expr {($nm + $site - 1) / $site}
}

proc target::names {} {
    variable entries
    lsort [dict keys $entries]
}

proc target::layer_map {} {
    variable maps
    return $maps
}

proc target::pairs {} {
    variable pairs
    return $pairs
}

proc target::gaps {} {
    variable gaps
    return $gaps
}

proc target::source_row {name} {
    variable kit
    if {![dict exists $kit $name]} {
        error "source row: no fact $name (is the table loaded?)"
    }
    dict get $kit $name
}

# source row, from the kit's hd LEF

proc target::kit_file {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; the source row is read from the kit's sky130_fd_sc_hd LEF"
    }
    file join $::env(PDK_ROOT) sky130A {*}$args
}

proc target::read_source_row {} {
    set tlef [kit_file libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set lef [kit_file libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set tap {MACRO sky130_fd_sc_hd__tapvpwrvgnd_1}
    set inverter {MACRO sky130_fd_sc_hd__inv_1}
    set tech [lef_blocks $tlef {{SITE unithd} {LAYER li1} {LAYER met1}}]
    set cells [lef_blocks $lef [list $tap $inverter]]

    set size [lef_statement $tlef $tech {SITE unithd} SIZE]
    lassign $size width by height
    set row [dict create site unithd site_width [um $width] row_height [um $height]]
    dict set row met1_pitch [um [lindex [lef_statement $tlef $tech {LAYER met1} PITCH] 0]]
    dict set row met1_offset [um [lindex [lef_statement $tlef $tech {LAYER met1} OFFSET] 0]]
    dict set row li1_pitch [um [lindex [lef_statement $tlef $tech {LAYER li1} PITCH] 0]]

    lassign [lef_rect $lef $cells $tap VGND met1] - vgnd_low - vgnd_high
    lassign [lef_rect $lef $cells $tap VPWR met1] - vpwr_low - vpwr_high
    if {[to_nm $vgnd_low] + [to_nm $vgnd_high] != 0
            || [to_nm $vpwr_low] + [to_nm $vpwr_high] != 2 * [to_nm $height]} {
        error "$lef: the rails of $tap are not centred on the row edges"
    }
    dict set row rail_layer met1
    dict set row rail_width [um [expr {([to_nm $vgnd_high] - [to_nm $vgnd_low]) / 1000.0}]]

    lassign [lef_rect $lef $cells $tap VPWR nwell] well_left well_bottom - well_top
    dict set row nwell_bottom [um $well_bottom]
    dict set row nwell_top_extension [um [expr {([to_nm $well_top] - [to_nm $height]) / 1000.0}]]
    dict set row nwell_side_overhang [um [expr {-[to_nm $well_left] / 1000.0}]]

    dict set row pin_layer [lef_pin_layer $lef $cells $inverter A]
    return $row
}

proc target::um {value} {
    expr {[to_nm $value] / 1000.0}
}

# The statements of the wanted blocks (SITE x ... END x), keyed by "KIND NAME".
proc target::lef_blocks {path wanted} {
    if {[catch {open $path} handle]} {
        error "$path: cannot read it ($handle)"
    }
    set text [read $handle]
    close $handle
    set blocks {}
    foreach block $wanted {
        lassign $block kind name
        set pattern "^\\s*$kind\\s+$name\\s*\$(.*?)^\\s*END\\s+$name\\s*\$"
        if {![regexp -lineanchor $pattern $text -> body]} {
            continue
        }
        set statements {}
        foreach line [split $body \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] && ![string match #* [lindex $words 0]]} {
                lappend statements $words
            }
        }
        dict set blocks $block $statements
    }
    return $blocks
}

proc target::lef_statement {path blocks block keyword} {
    if {[dict exists $blocks $block]} {
        foreach words [dict get $blocks $block] {
            if {[lindex $words 0] eq $keyword} {
                return [lsearch -all -inline -not -exact [lrange $words 1 end] ";"]
            }
        }
    }
    error "$path: no $keyword in $block"
}

# first RECT of a pin on a layer, as x1 y1 x2 y2
proc target::lef_rect {path blocks block pin layer} {
    set inside 0
    set current ""
    if {[dict exists $blocks $block]} {
        foreach words [dict get $blocks $block] {
            switch -- [lindex $words 0] {
                PIN { set inside [expr {[lindex $words 1] eq $pin}] }
                OBS { set inside 0 }
                LAYER { set current [lindex $words 1] }
                RECT {
                    if {$inside && $current eq $layer} {
                        return [lrange $words 1 4]
                    }
                }
            }
        }
    }
    error "$path: no $layer RECT of pin $pin in $block"
}

proc target::lef_pin_layer {path blocks block pin} {
    set inside 0
    if {[dict exists $blocks $block]} {
        foreach words [dict get $blocks $block] {
            switch -- [lindex $words 0] {
                PIN { set inside [expr {[lindex $words 1] eq $pin}] }
                OBS { set inside 0 }
                LAYER {
                    if {$inside} {
                        return [lindex $words 1]
                    }
                }
            }
        }
    }
    error "$path: no LAYER for pin $pin in $block"
}

# load each table named on the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$::argc == 0} {
        puts stderr "usage: tclsh rules/load.tcl TABLE ..."
        exit 2
    }
    foreach path $::argv {
        if {[catch {target::load $path} message]} {
            puts stderr $message
            exit 1
        }
        puts "$path: [llength [target::names]] entries, [dict size [target::layer_map]] layer maps"
    }
}
