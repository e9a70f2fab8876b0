# file reading, ngspice runs and signoff's environment, shared by the benches

namespace eval bench {}

proc bench::read_text {path what} {
    if {[catch {open $path} handle]} {
        error "$path: cannot read $what"
    }
    set text [read $handle]
    close $handle
    return $text
}

# One ngspice run of a deck in its own folder, with one thread, as its
# output. The folder is emptied first, so that nothing of an earlier run
# is read.
proc bench::run {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set ::env(OMP_NUM_THREADS) 1
    set log [file join $folder ngspice.out]
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp} sh $folder >& $log} problem]} {
        error "ngspice failed ($problem); its output is $log"
    }
    return [read_text $log "ngspice's output"]
}

# The lines of one ngspice output that begin with a bench's word, each as
# {KIND LABEL VALUES WHOLE NUMBER}. fields gives each kind's count of label
# words and of figures, and WHOLE is 0 where a failed measure left the
# line short. Every figure must be a number, and the output must end with
# the bench's done line.
proc bench::read_lines {text word fields} {
    set found {}
    set done 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $word} {
            continue
        }
        set kind [lindex $words 1]
        if {$kind eq "done"} {
            set done 1
            continue
        }
        if {![dict exists $fields $kind]} {
            error "ngspice line $number: unknown bench line: $line"
        }
        lassign [dict get $fields $kind] labels count
        set label [lrange $words 2 [expr {1 + $labels}]]
        set values [lrange $words [expr {2 + $labels}] end]
        foreach value $values {
            if {![char::number $value]} {
                error "ngspice line $number: $value is not a number: $line"
            }
        }
        set whole [expr {[llength $label] == $labels && [llength $values] == $count}]
        lappend found [list $kind $label $values $whole $number]
    }
    if {!$done} {
        error "the ngspice output ends before '$word done', so the run was cut short"
    }
    return $found
}

# a short line's message
proc bench::short_line {kind label values fields number} {
    set count [lindex [dict get $fields $kind] 1]
    return "ngspice line $number: a measure failed, so the $kind line of [join $label] holds [llength $values] of $count figures"
}

# The corner, its conditions, the model lines, the cell's netlist and the
# run folder that signoff gives a command bench.
proc bench::signoff_setting {environment} {
    foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![dict exists $environment $name] || [dict get $environment $name] eq ""} {
            error "signoff set SIGNOFF_CORNER but not $name"
        }
    }
    set vdd [dict get $environment SIGNOFF_VDD]
    if {![char::number $vdd]} {
        error "SIGNOFF_VDD is $vdd, not a number"
    }
    return [dict create corner [dict get $environment SIGNOFF_CORNER] \
        conditions [dict create process [dict get $environment SIGNOFF_PROCESS] temp [dict get $environment SIGNOFF_TEMP] vdd [expr {double($vdd)}]] \
        models [list ".include [dict get $environment SIGNOFF_HEADER]"] \
        netlist [dict get $environment SIGNOFF_NETLIST] folder [dict get $environment SIGNOFF_DIR]]
}

# The options of a command line as a dict, each named without its
# dashes. Anything but a pair of a known option and its value is a usage
# error.
proc bench::arguments {argv names} {
    set found {}
    while {[llength $argv]} {
        set argv [lassign $argv option]
        if {$option ni $names || ![llength $argv]} {
            error usage
        }
        set argv [lassign $argv value]
        dict set found [string range $option 2 end] $value
    }
    return $found
}

# The conditions and model lines of a corner of char/library.tcl, for a
# run outside signoff, with seed 1.
proc bench::corner_setting {corner} {
    set found [char::corner $corner]
    set conditions [dict create process [dict get $found process] temp [dict get $found temp] vdd [expr {double([dict get $found vdd])}]]
    set models [list {*}[char::model_lines [dict get $conditions process]] ".option seed=1" ".temp [dict get $conditions temp]"]
    return [dict create conditions $conditions models $models]
}

# A bench's options and its run under one catch, as its exit status: 2 for
# an argument that was not understood and 1 for any other failure, with
# the message on stderr.
proc bench::main {script usage options run argv root} {
    if {[catch {{*}$options $argv [array get ::env] $root} setting]} {
        if {$setting eq "usage"} {
            puts stderr "usage: tclsh $script $usage"
            return 2
        }
        puts stderr "$script: $setting"
        return 1
    }
    if {[catch {{*}$run $setting} result]} {
        puts stderr "$script: $result"
        return 1
    }
    return $result
}
