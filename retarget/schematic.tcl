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

    # parameters of the source layout, which LVS does not compare
    variable dropped {sa sb sd area perim topography ad as pd ps nrd nrs}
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

# scaled width, down to the grid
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

# the target schematic of one source file, as text, with the subcircuit
# named target
proc schematic::convert {path target} {
    variable script
    variable source_prefix
    variable target_prefix

    set cell [string range $target [string length $target_prefix] end]
    set body {}
    set names {}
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
            if {$name eq ""} {
                error "$where: .subckt with no name"
            }
            if {[string match -nocase $source_prefix* $name]} {
                set named [string range $name [string length $source_prefix] end]
                if {![string equal -nocase $named $cell]} {
                    error "$where: .subckt $name is cell '$named', but the output $target is cell '$cell'"
                }
            }
            set start $number
            set state inside
            lappend body [join [lreplace $words 1 1 $target]]
        } elseif {$keyword eq ".ends"} {
            if {$state ne "inside"} {
                error "$where: .ends with no .subckt"
            }
            if {[llength $words] > 2 || ([llength $words] == 2 && ![string equal -nocase [lindex $words 1] $name])} {
                error "$where: [join $words] does not end .subckt $name"
            }
            set state after
            set ends [lindex $words 0]
            if {[llength $words] == 2} {
                append ends " $target"
            }
            lappend body $ends
        } elseif {[string match {[mx]*} $keyword] && $state eq "inside"} {
            set line [device $where $words]
            set written [string tolower [lindex $line 0]]
            if {[dict exists $names $written]} {
                error "$where: [lindex $words 0] would be written as [lindex $line 0], the name of the device at line [dict get $names $written]"
            }
            dict set names $written $number
            lappend body $line
        } elseif {[string match {[mx]*} $keyword]} {
            error "$where: device [lindex $words 0] outside a .subckt"
        } else {
            error "$where: cannot read this line, expected .subckt, .ends or an M or X device"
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

# The subcircuit is named after the output file, as make names the cell.
proc schematic::target_name {out} {
    variable target_prefix
    set name [file tail $out]
    if {![regexp "^${target_prefix}(.+)\\.spice\$" $name -> cell] || [regexp {\s} $cell]} {
        error "$out: the output must be named ${target_prefix}NAME.spice, after the cell"
    }
    return [file rootname $name]
}

# one M or X device line as an X device of the target model, with W and L
# converted
proc schematic::device {where words} {
    variable models
    variable dropped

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

    # model, bare as CDL writes it or full
    set model [lindex $positional 5]
    set lower [string tolower $model]
    if {![dict exists $models $lower]} {
        set lower sky130_fd_pr__$lower
    }
    if {![dict exists $models $lower]} {
        error "$where: $device: model $model has no target device"
    }
    set polarity [dict get $models $lower]
    lset positional 5 [target::get device.${polarity}fet]

    # an M device becomes an X device of the target model
    if {[string match -nocase m* $device]} {
        lset positional 0 X$device
    }

    # parameters
    set seen {}
    set converted {}
    foreach {key value} $parameters {
        set lower [string tolower $key]
        if {$lower in $seen} {
            error "$where: $device: $lower= given twice"
        }
        lappend seen $lower
        switch -- $lower {
            w - l {
                if {[catch {length_nm $value} nm]} {
                    error "$where: $device: $key=$value $nm"
                }
                if {$lower eq "w"} {
                    lappend converted w=[target_width $polarity [um $nm]]
                } else {
                    lappend converted l=[target_length [um $nm]]
                }
            }
            m {
                if {[catch {count $value} count]} {
                    error "$where: $device: $key=$value is not a positive whole number of devices"
                }
                lappend converted m=$count
            }
            mult {
                if {[catch {count $value} count] || $count ne "1"} {
                    error "$where: $device: $key=$value is not read, only mult=1 is"
                }
            }
            default {
                if {$lower ni $dropped} {
                    error "$where: $device: parameter $key=$value is not read by the conversion"
                }
            }
        }
    }
    foreach lower {w l} {
        if {$lower ni $seen} {
            error "$where: $device: no $lower="
        }
    }
    join [concat $positional $converted]
}

# A length as whole nanometres. A plain number is in um, as the source
# schematics write it, so a plain number longer than the source row is taken
# to be nanometres that lost their unit, and refused.
proc schematic::length_nm {text} {
    if {[regexp -nocase {^[0-9.]+e[-+]?[0-9]+$} $text]} {
        error "is in exponent form; give it in um or with its unit, as 0.65 or 650n"
    }
    if {![regexp {^([0-9]+)(?:\.([0-9]*))?([A-Za-z]*)$} $text -> whole fraction unit]} {
        error "is not a length in um"
    }
    set fraction [string trimright $fraction 0]
    set number [expr {$fraction eq "" ? $whole : "$whole.$fraction"}]
    switch -- [string tolower $unit] {
        "" - u - um {
            if {[catch {target::to_nm $number} nm]} {
                error "is not on 1 nm"
            }
        }
        n - nm {
            if {$fraction ne ""} {
                error "is not on 1 nm"
            }
            set nm [scan $whole %d]
        }
        default {
            error "has the unit '$unit'; a length is in um, or in u, um, n or nm"
        }
    }
    if {$nm <= 0} {
        error "is not a length in um"
    }

    set row [target::to_nm [target::source_row row_height]]
    if {$unit eq "" && $nm > $row} {
        error "has no unit and is longer than the [um $row] um source row; a length in nm needs its unit, n or nm"
    }
    return $nm
}

# a positive whole number, without leading zeros
proc schematic::count {text} {
    set digits [string trimleft $text 0]
    if {![regexp {^[0-9]+$} $text] || $digits eq ""} {
        error "$text is not a positive whole number"
    }
    return $digits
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
    if {[catch {target_name $out} target]} {
        puts stderr $target
        return 2
    }

    # An old output is removed first, so that a failed run leaves none.
    set part $out.part
    file delete -force $out $part
    if {[catch {
        target::load [file join $root rules target.tcl]
        set text [convert $source $target]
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
