namespace eval schematic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]

    # source models and the polarity of their target device
    variable models {
        sky130_fd_pr__nfet_01v8     n
        sky130_fd_pr__nfet_01v8_lvt n
        sky130_fd_pr__pfet_01v8     p
        sky130_fd_pr__pfet_01v8_hvt p
        sky130_fd_pr__pfet_01v8_lvt p
    }
    variable source_prefix uxret_hd__
    variable target_prefix uxret_hv__
}

# Sourcing the loader again would empty a table that the caller has loaded.
if {[info commands ::target::load] eq ""} {
    source [file join $schematic::root rules load.tcl]
}

# device rules

proc schematic::target_length {length} {
    set least [target::to_nm [target::get gate.length]]
    um [expr {max($least, [positive_nm $length])}]
}

# The scaled width is rounded down to the grid, and never below the least
# width, all in whole nanometres.
proc schematic::target_width {polarity width} {
    lassign [ratio [target::get width_factor.$polarity]] numerator denominator
    set grid [target::to_nm [target::get grid]]
    set least [target::to_nm [target::get gate.width]]
    set scaled [expr {[positive_nm $width] * $numerator / ($denominator * $grid) * $grid}]
    um [expr {max($least, $scaled)}]
}

proc schematic::positive_nm {value} {
    if {[catch {target::to_nm $value} nm] || $nm <= 0} {
        error "$value is not a length in um"
    }
    return $nm
}

# a decimal ratio as an exact fraction
proc schematic::ratio {value} {
    if {![regexp {^([0-9]+)(?:\.([0-9]*))?$} $value -> whole fraction]} {
        error "ratio $value is not a decimal number"
    }
    scan $whole$fraction %d numerator
    list $numerator [expr {10 ** [string length $fraction]}]
}

proc schematic::um {nm} {
    set text [format %d.%03d [expr {$nm / 1000}] [expr {$nm % 1000}]]
    string trimright [string trimright $text 0] .
}

# reading

# Cards as {kind line text}, kind card, comment or blank. A continuation line
# joins the last card even across comments, as ngspice reads it.
proc schematic::read_cards {path} {
    if {[catch {open $path} handle]} {
        error "$path: cannot read it ($handle)"
    }
    set text [read $handle]
    close $handle

    set cards {}
    set last -1
    set number 0
    foreach line [split [regsub {\n$} $text ""] \n] {
        incr number
        set trimmed [string trim $line]
        switch -glob -- $trimmed {
            "" {
                lappend cards [list blank $number ""]
            }
            {\**} {
                lappend cards [list comment $number $line]
            }
            {+*} {
                if {$last < 0} {
                    error "$path:$number: continuation line with no card before it"
                }
                set joined "[lindex $cards $last 2] [string trim [string range $trimmed 1 end]]"
                lset cards $last 2 $joined
            }
            default {
                lappend cards [list card $number $trimmed]
                set last [expr {[llength $cards] - 1}]
            }
        }
    }
    return $cards
}

# conversion

# the target schematic of one source file, as text
proc schematic::convert {path} {
    variable script
    variable source_prefix
    variable target_prefix

    set body {}
    set state before
    foreach card [read_cards $path] {
        lassign $card kind number text
        if {$kind ne "card"} {
            lappend body $text
            continue
        }
        set where $path:$number
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
        set keyword [string tolower [lindex $words 0]]

        if {$keyword eq ".subckt"} {
            if {$state eq "inside"} {
                error "$where: .subckt inside .subckt $name"
            }
            if {$state eq "after"} {
                error "$where: a second .subckt; a cell's schematic holds one"
            }
            set name [lindex $words 1]
            if {![string match $source_prefix?* $name]} {
                error "$where: .subckt '$name' is not named $source_prefix*"
            }
            set target $target_prefix[string range $name [string length $source_prefix] end]
            set start $number
            set state inside
            lappend body [join [lreplace $words 1 1 $target]]
        } elseif {$keyword eq ".ends"} {
            if {$state ne "inside"} {
                error "$where: .ends with no .subckt"
            }
            if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne $name)} {
                error "$where: [join $words] does not end .subckt $name"
            }
            set state after
            set ends [lindex $words 0]
            if {[llength $words] == 2} {
                append ends " $target"
            }
            lappend body $ends
        } elseif {[string match x* $keyword] && $state eq "inside"} {
            lappend body [device $where $words]
        } elseif {[string match x* $keyword]} {
            error "$where: device [lindex $words 0] outside a .subckt"
        } else {
            error "$where: cannot read this line, expected .subckt, .ends or an X device"
        }
    }

    switch -- $state {
        before { error "$path: no .subckt" }
        inside { error "$path:$start: .subckt $name has no .ends" }
    }

    set command "tclsh [shown $script]"
    set header "* $target schematic, generated by $command from [shown $path]"
    return [join [list $header {*}$body] \n]\n
}

# one X device line with its model, W and L converted
proc schematic::device {where words} {
    variable models

    # nodes and model, then parameters
    set positional {}
    set parameters {}
    foreach word $words {
        if {[string first = $word] < 0 && ![llength $parameters]} {
            lappend positional $word
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            lappend parameters $key $value
        } else {
            error "$where: cannot read '$word' among the parameters"
        }
    }
    set device [lindex $positional 0]
    if {[llength $positional] != 6} {
        error "$where: $device: expected four nodes and a model, found [expr {[llength $positional] - 1}] words"
    }
    set model [lindex $positional 5]
    if {![dict exists $models [string tolower $model]]} {
        error "$where: $device: model $model has no target device"
    }
    set polarity [dict get $models [string tolower $model]]
    lset positional 5 [target::get device.${polarity}fet]

    # W and L
    set seen {}
    set converted {}
    foreach {key value} $parameters {
        set lower [string tolower $key]
        if {$lower in {w l}} {
            if {$lower in $seen} {
                error "$where: $device: $lower= given twice"
            }
            lappend seen $lower
            if {[catch {positive_nm $value}]} {
                error "$where: $device: $key=$value is not a length in um"
            }
            if {$lower eq "w"} {
                set value [target_width $polarity $value]
            } else {
                set value [target_length $value]
            }
        }
        lappend converted $key=$value
    }
    foreach lower {w l} {
        if {$lower ni $seen} {
            error "$where: $device: no $lower="
        }
    }
    join [concat $positional $converted]
}

# Paths inside the repository are written from its root, so that the header
# does not depend on where the command ran.
proc schematic::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# command

proc schematic::main {arguments} {
    variable root
    if {[llength $arguments] != 2 || "" in $arguments} {
        puts stderr "usage: tclsh retarget/schematic.tcl SOURCE.spice OUT.spice"
        return 2
    }
    lassign $arguments source out
    if {[file normalize $source] eq [file normalize $out]} {
        puts stderr "$out: the output would replace its source"
        return 2
    }

    # An old output is removed first, so that a failed run leaves none.
    set part $out.part
    file delete -force $out $part
    if {[catch {
        target::load [file join $root rules target.tcl]
        set text [convert $source]
        file mkdir [file dirname $out]
        set handle [open $part w]
        puts -nonewline $handle $text
        close $handle
        file rename $part $out
    } message]} {
        catch {close $handle}
        file delete -force $part
        puts stderr $message
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [schematic::main $::argv]
}
