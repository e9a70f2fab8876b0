namespace eval margin {
    # devices and sizes of each row, in um
    variable rows {
        hd {vdd 1.8 temp 25 nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8_hvt
            length 0.15 access 0.65 pulldown 0.65 driver_n 0.65 driver_p 1.0}
        hv {vdd 3.3 temp 25 nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5
            length 0.5 access 0.615 pulldown 0.615 driver_n 0.615 driver_p 0.95}
    }
    variable corners {tt ss sf fs ff}
    variable pullups {0.42 0.6 0.8 1.0 1.05 1.1 1.15 1.2 1.5 1.6 1.7 1.8 1.9 2.0 3.0}
    variable load 10f
}

proc margin::name {wp {data ""}} {
    string map {. p} "w${wp}[expr {$data eq "" ? "" : "_d$data"}]"
}

proc margin::deck {library corner models} {
    variable rows
    variable pullups
    variable load
    dict with rows $library {}

    set lines [list "DICE latch write margin, $library row, $corner" \
        ".lib $models $corner" ".temp $temp" ""]
    lappend lines ".subckt inverter in out vpwr vgnd" \
        "xn out in vgnd vgnd $nfet w=$driver_n l=$length" \
        "xp out in vpwr vpwr $pfet w=$driver_p l=$length" ".ends" ""
    lappend lines ".subckt dicelatch gate d d_n x1 x2 x3 x4 vpwr vgnd wp=1"
    for {set i 1} {$i <= 4} {incr i} {
        set previous x[expr {($i + 2) % 4 + 1}]
        set next x[expr {$i % 4 + 1}]
        set data [expr {$i % 2 ? "d" : "d_n"}]
        lappend lines "xp$i x$i $previous vpwr vpwr $pfet w={wp} l=$length" \
            "xn$i x$i $next vgnd vgnd $nfet w=$pulldown l=$length" \
            "xa$i x$i gate $data vgnd $nfet w=$access l=$length"
    }
    lappend lines ".ends" ""

    # D turns at 1 ns and GATE is high from 2 to 22 ns
    lappend lines "vpwr vpwr 0 $vdd" "vhigh high 0 $vdd" \
        "vgate gate 0 pwl(0 0 2n 0 2.1n $vdd 22n $vdd 22.1n 0)" \
        "vrise rise 0 pwl(0 0 1n 0 1.1n $vdd)" \
        "vfall fall 0 pwl(0 $vdd 1n $vdd 1.1n 0)"

    # The opposite state is forced only while the operating point is found,
    # because a first write through GATE fails on the strong copies too.
    foreach wp $pullups {
        foreach data {0 1} {
            set name [name $wp $data]
            set input [expr {$data ? "fall" : "rise"}]
            set input_n [expr {$data ? "rise" : "fall"}]
            set start [expr {$data ? 0 : $vdd}]
            set start_n [expr {$data ? $vdd : 0}]
            lappend lines "xdriver_$name $input d_$name vpwr 0 inverter" \
                "xdriver_n_$name $input_n dn_$name vpwr 0 inverter" \
                "xl_$name gate d_$name dn_$name x1_$name x2_$name x3_$name x4_$name vpwr 0 dicelatch wp=$wp" \
                "cq_$name x3_$name 0 $load" "cqn_$name x4_$name 0 $load" \
                ".ic v(x1_$name)=$start v(x3_$name)=$start v(x2_$name)=$start_n v(x4_$name)=$start_n"
        }
    }

    # The same fight held still: GATE high, D low through its driver, and X2
    # and X4 held at 0, so X1 settles where its PMOS meets the access path.
    foreach wp $pullups {
        set name [name $wp]
        lappend lines "xdriver_c_$name high dc_$name vpwr 0 inverter" \
            "xl_c_$name vpwr dc_$name dnc_$name x1c_$name x2c_$name x3c_$name x4c_$name vpwr 0 dicelatch wp=$wp" \
            "vx2c_$name x2c_$name 0 0" "vx4c_$name x4c_$name 0 0" "vdnc_$name dnc_$name 0 $vdd"
    }

    lappend lines "" ".control" "set num_threads=1" "tran 10p 30n"
    foreach wp $pullups {
        foreach data {0 1} {
            set name [name $wp $data]
            lappend lines "let final_$name = v(x1_$name)\[length(time) - 1\]" \
                "meas tran before_$name find v(x1_$name) at=1.9n" \
                "echo copy $wp $data \$&before_$name \$&final_$name"
        }
        set name [name $wp]
        lappend lines "let held_$name = v(x1c_$name)\[0\]" "echo held $wp \$&held_$name"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# ngspice's output as a dict: copies {WP {DATA {BEFORE AFTER}}} and held {WP X1}
proc margin::read {output} {
    set copies {}
    set held {}
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            copy {
                if {[llength $words] != 5 || ![string is double -strict [lindex $words 3]]
                    || ![string is double -strict [lindex $words 4]]} {
                    error "garbled line in ngspice's output: $line"
                }
                dict set copies [lindex $words 1] [lindex $words 2] [lrange $words 3 4]
            }
            held {
                if {[llength $words] != 3 || ![string is double -strict [lindex $words 2]]} {
                    error "garbled line in ngspice's output: $line"
                }
                dict set held [lindex $words 1] [lindex $words 2]
            }
        }
    }
    dict create copies $copies held $held
}

# one row for each width and data value, then the first failing widths
proc margin::judge {result vdd widths} {
    set rows {}
    set failing {}
    set unwritten {}
    foreach wp $widths {
        foreach data {0 1} {
            if {![dict exists $result copies $wp $data]} {
                error "no result for PMOS W $wp, data $data in ngspice's output"
            }
            lassign [dict get $result copies $wp $data] before after

            # a copy that did not start in the opposite state says nothing
            if {($before > $vdd / 2.0) == $data} {
                error "PMOS W $wp, data $data started at $before V, not in the opposite state"
            }
            set written [expr {($after > $vdd / 2.0) == $data}]
            lappend rows [list $wp $data $before $after $written]
            if {!$written} { lappend failing $wp }
        }
        if {![dict exists $result held $wp]} {
            error "no held X1 for PMOS W $wp in ngspice's output"
        }
        if {[dict get $result held $wp] > $vdd / 2.0} { lappend unwritten $wp }
    }
    set first_failing [lindex [lsort -real $failing] 0]
    set first_unwritten [lindex [lsort -real $unwritten] 0]
    list $rows $first_failing $first_unwritten
}

proc margin::main {argv} {
    variable rows
    variable corners
    variable pullups
    variable load

    lassign $argv library corner
    if {[llength $argv] != 2 || ![dict exists $rows $library] || $corner ni $corners} {
        puts stderr "usage: tclsh benches/write_margin/margin.tcl hd|hv [join $corners |]"
        return 2
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set folder [file join build write_margin $library $corner]
    file mkdir $folder
    set deck [file join $folder margin.spice]
    set handle [open $deck w]
    puts $handle [deck $library $corner $models]
    close $handle

    # ngspice leaves model messages in its working folder, so it runs in the run folder
    if {[catch {exec sh -c "cd [file dirname $deck] && ngspice -b [file tail $deck]" 2>@1} output]} {
        puts stderr "margin.tcl: ngspice failed on $deck: [lindex [split $output \n] end]"
        return 1
    }
    set vdd [dict get $rows $library vdd]
    if {[catch {judge [read $output] $vdd $pullups} judged]} {
        puts stderr "margin.tcl: $judged"
        return 1
    }
    lassign $judged table first_failing first_unwritten

    dict with rows $library {}
    puts "$library $corner, access and pull-down W $access um, load $load on Q (X3) and Q_N (X4)"
    puts [format "%-8s %-6s %-10s %-9s %s" "PMOS W" data "X1 before" "X1 after" written]
    foreach row $table {
        lassign $row wp data before after written
        puts [format "%-8s %-6s %-10.3f %-9.3f %s" $wp $data $before $after [expr {$written ? "yes" : "no"}]]
    }
    puts "first PMOS W that fails: [expr {$first_failing eq "" ? "none" : "$first_failing um"}] in the transient,\
        [expr {$first_unwritten eq "" ? "none" : "$first_unwritten um"}] with X1 held above half the supply"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [margin::main $argv]
}
