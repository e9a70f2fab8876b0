# Liberty functions of combinational outputs: read from a Verilog model's
# assign statements, evaluated, and turned into timing arcs.

namespace eval char {}

# output name to Liberty function, from one module's assign statements
proc char::verilog_functions {path} {
    if {[catch {open $path} handle]} {
        error "$path: cannot read the Verilog model"
    }
    set text [read $handle]
    close $handle
    regsub -all {//[^\n]*} $text "" text

    set functions {}
    foreach {match output expression} [regexp -all -inline {assign\s+(\w+)\s*=\s*([^;]+);} $text] {
        set expression [string map {~ ! "1'b1" 1 "1'b0" 0} [string trim $expression]]
        regsub -all {\s+} $expression "" expression
        if {![regexp {^[\w!&|^()]+$} $expression]} {
            error "$path: the assign of $output uses more than ! & | ^ and parentheses"
        }
        dict set functions $output $expression
    }

    # gate primitives, output first
    set pattern {\m(not|buf|and|or|nand|nor|xor|xnor)\s*\w*\s*\(([^)]*)\)\s*;}
    foreach {match gate terminals} [regexp -all -inline $pattern $text] {
        set names [regexp -all -inline {\w+} $terminals]
        set inputs [lrange $names 1 end]
        if {[llength $names] < 2 || ($gate in {not buf} && [llength $inputs] != 1)} {
            error "$path: $match has the wrong number of terminals"
        }
        switch -- $gate {
            not { set expression "!$inputs" }
            buf { set expression $inputs }
            and - or - xor {
                set expression ([join $inputs [dict get {and & or | xor ^} $gate]])
            }
            nand - nor - xnor {
                set expression !([join $inputs [dict get {nand & nor | xnor ^} $gate]])
            }
        }
        dict set functions [lindex $names 0] $expression
    }
    if {$functions eq ""} {
        error "$path: no assign statement or gate primitive, so no function"
    }
    return $functions
}

# the input names that a function reads, in order of first use
proc char::function_inputs {function} {
    set names {}
    foreach name [regexp -all -inline {[A-Za-z_]\w*} $function] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# 0 or 1 for one assignment of the inputs, given as a dict
proc char::evaluate {function values} {
    set tokens [regexp -all -inline {[A-Za-z_]\w*|[01]|[!&|^()]|\S} $function]
    set script ""
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]\w*$} $token]} {
            if {![dict exists $values $token]} {
                error "function $function reads $token, which has no value"
            }
            append script [dict get $values $token]
        } elseif {[regexp {^[01!&|^()]$} $token]} {
            append script $token
        } else {
            error "function $function holds $token"
        }
    }
    if {[catch {expr $script} value]} {
        error "function $function cannot be evaluated: $value"
    }
    return [expr {$value ? 1 : 0}]
}

# every assignment of the names, as dicts, the first name most significant
proc char::assignments {names} {
    set all {}
    set count [llength $names]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        for {set i 0} {$i < $count} {incr i} {
            dict set values [lindex $names $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend all $values
    }
    return $all
}

# A timing arc from each input to each output that it can switch, with the
# side states in which it does. An arc that rises with its input in some
# states and falls in others is refused.
proc char::arcs {functions inputs} {
    set arcs {}
    foreach output [dict keys $functions] {
        set function [dict get $functions $output]
        foreach pin $inputs {
            set others [lsearch -all -inline -exact -not $inputs $pin]
            set states {}
            set senses {}
            foreach side [assignments $others] {
                set low [evaluate $function [dict replace $side $pin 0]]
                set high [evaluate $function [dict replace $side $pin 1]]
                if {$low == $high} {
                    continue
                }
                lappend states $side
                set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                if {$sense ni $senses} {
                    lappend senses $sense
                }
            }
            if {[llength $senses] > 1} {
                error "the arc from $pin to $output is not unate, which the characteriser does not handle yet"
            }
            if {$states ne ""} {
                lappend arcs [dict create pin $pin output $output sense [lindex $senses 0] states $states]
            }
        }
    }
    return $arcs
}

# the Liberty when string of one assignment, as !A&B
proc char::when {values} {
    set terms {}
    dict for {name value} $values {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}
