# run as: tclsh char/verilog.tcl LIBRARY LIBERTY OUTPUT
# The library's Verilog models, each cell's own model as the build writes
# it, with specify delays from the cell_rise and cell_fall tables of the
# typical corner's Liberty.

set folder [file dirname [file normalize [info script]]]
foreach part {library function measure liberty} {
    source $folder/$part.tcl
}

if {$argc != 3} {
    puts stderr "usage: tclsh char/verilog.tcl LIBRARY LIBERTY OUTPUT"
    exit 2
}
lassign $argv library liberty output
file delete -force $output $output.part

proc stop {message} {
    global output
    file delete -force $output $output.part
    puts stderr "char/verilog.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} handle]} {
        stop "$path: cannot read it"
    }
    set text [read $handle]
    close $handle
    return $text
}

if {[catch {char::library $library} setting]} {
    stop $setting
}
if {[catch {char::parse_liberty [read_text $liberty] $liberty} tree]} {
    stop $tree
}
set library_group [char::groups $tree library]
if {[llength $library_group] != 1} {
    stop "$liberty: no library group"
}
set library_body [lindex $library_group 0 3]
set slew [dict get $char::specify_point slew]
set load [dict get $char::specify_point load]

# A constraint table at the specify point, each axis by its template's
# variable: a transition takes the slew and a capacitance the load.
proc constraint_at {group} {
    global library_body slew load
    set template [lindex $group 2 0]
    set found [char::groups $library_body lu_table_template $template]
    if {[llength $found] != 1} {
        error "no lu_table_template $template"
    }
    set point {}
    for {set axis 1} {![catch {char::attribute [lindex $found 0 3] variable_$axis} variable]} {incr axis} {
        switch -- $variable {
            related_pin_transition - constrained_pin_transition { lappend point $slew }
            related_out_total_output_net_capacitance { lappend point $load }
            default { error "the template $template has a variable $variable" }
        }
    }
    return [char::table_point $group $point]
}

# the specify block of one cell, or nothing for a cell with no arcs
proc specify {name} {
    global library_body liberty slew load
    set found [char::groups $library_body cell $name]
    if {[llength $found] != 1} {
        stop "$liberty: no cell group $name"
    }
    set paths {}
    set checks {}
    foreach pin [char::groups [lindex $found 0 3] pin] {
        set output [lindex $pin 2 0]
        set limits {}
        foreach timing [char::groups [lindex $pin 3] timing] {
            set body [lindex $timing 3]
            set related [char::attribute $body related_pin]
            set type combinational
            catch {set type [char::attribute $body timing_type]}
            switch -- $type {
                combinational - rising_edge {
                    set delays {}
                    foreach kind {cell_rise cell_fall} {
                        set table [char::groups $body $kind]
                        if {[llength $table] != 1} {
                            stop "$liberty: $name has no $kind table from $related to $output"
                        }
                        if {[catch {char::interpolate [char::table_values [lindex $table 0]] $slew $load} delay]} {
                            stop "$liberty: $name $kind from $related to $output: $delay"
                        }
                        lappend delays [format %.3f $delay]
                    }
                    lappend paths "        ($related => $output) = ([join $delays {, }]);"
                }
                setup_falling - hold_falling - min_pulse_width {
                    foreach kind {rise_constraint fall_constraint} {
                        set table [char::groups $body $kind]
                        if {[llength $table] == 0 && $type eq "min_pulse_width"} {
                            continue
                        }
                        if {[llength $table] != 1} {
                            stop "$liberty: $name has no $kind table of $type from $related to $output"
                        }
                        if {[catch {constraint_at [lindex $table 0]} value]} {
                            stop "$liberty: $name $kind of $type from $related to $output: $value"
                        }
                        dict set limits $type $kind [format %.3f $value]
                    }
                    set edge($type) $related
                }
                default {
                    stop "$liberty: $name has a timing_type $type, which the specify writer does not know"
                }
            }
        }
        if {[dict exists $limits setup_falling] != [dict exists $limits hold_falling]} {
            stop "$liberty: $name pin $output has setup or hold against its enable, not both"
        }
        if {[dict exists $limits setup_falling]} {
            foreach {kind sense} {rise_constraint posedge fall_constraint negedge} {
                lappend checks "        \$setuphold(negedge $edge(setup_falling), $sense $output,\
                    [dict get $limits setup_falling $kind], [dict get $limits hold_falling $kind]);"
            }
        }
        if {[dict exists $limits min_pulse_width rise_constraint]} {
            lappend checks "        \$width(posedge $edge(min_pulse_width), [dict get $limits min_pulse_width rise_constraint]);"
        }
    }
    if {$paths eq "" && $checks eq ""} {
        return ""
    }
    set lines [list \
        "    // cell_rise and cell_fall of [file tail $liberty] at input slew $slew ns" \
        "    // and load $load pF, linear between the table's points"]
    if {$checks ne ""} {
        lappend lines "    // setup, hold and pulse width at both slews $slew ns and output load $load pF"
    }
    lappend lines "    specify" {*}$paths {*}$checks "    endspecify"
    return [join $lines \n]\n
}

set text "// Generated by make lib with tclsh char/verilog.tcl from the cells' Verilog\n"
append text "// models and [file tail $liberty].\n"
set prefix [dict get $setting prefix]
foreach base [concat [dict keys [dict get $setting cells]] [dict get $setting without_liberty]] {
    set path [char::expand [dict get $setting model] $library $base]
    set model [read_text $path]
    set name $prefix$base
    if {[regexp -all -line {^\s*module\s} $model] != 1 || ![regexp -line "^\\s*module\\s+$name\\M" $model]} {
        stop "$path: holds no single module $name"
    }
    if {[dict exists [dict get $setting cells] $base]} {
        set block [specify $name]
        if {$block ne ""} {
            if {[regexp -all -line {^\s*endmodule\s*$} $model] != 1} {
                stop "$path: no single endmodule"
            }
            regsub -line {^(\s*endmodule\s*)$} $model "[string map {\\ \\\\ & \\&} $block]\\1" model
        }
    }
    append text "\n" $model
}

file mkdir [file dirname $output]
set handle [open $output.part w]
puts -nonewline $handle $text
close $handle
file rename -force $output.part $output
