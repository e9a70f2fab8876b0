# Difference constraints on edge positions, solved as a longest path.
# Edges that must stay a fixed distance apart share one variable with an
# offset each, so only inequalities are left for the relaxation.

namespace eval graph {
    variable parent
    variable offset
    variable key
    variable arcs {}
    variable bounds
    variable snaps {}
    variable pushes {}
}

proc graph::reset {} {
    variable parent
    variable offset
    variable key
    variable arcs
    variable bounds
    variable snaps
    array unset parent
    array unset offset
    array unset key
    array unset bounds
    set arcs {}
    set snaps {}
}

# an edge and its place in the source, which sets the order of relaxation
proc graph::edge {name position} {
    variable parent
    variable offset
    variable key
    if {![info exists parent($name)]} {
        set parent($name) $name
        set offset($name) 0
        set key($name) $position
    }
}

# variable and offset of an edge
proc graph::find {name} {
    variable parent
    variable offset
    if {![info exists parent($name)]} {
        error "graph: no edge $name"
    }
    set total 0
    set node $name
    while {$parent($node) ne $node} {
        incr total $offset($node)
        set node $parent($node)
    }
    if {$parent($name) ne $node} {
        set parent($name) $node
        set offset($name) $total
    }
    list $node $total
}

# b sits exactly delta above a
proc graph::tie {a b delta {why ""}} {
    variable parent
    variable offset
    variable key
    lassign [find $a] root_a offset_a
    lassign [find $b] root_b offset_b
    if {$root_a eq $root_b} {
        if {$offset_b - $offset_a != $delta} {
            error "infeasible: $a and $b must be [expr {$offset_b - $offset_a}] and $delta apart $why"
        }
        return
    }
    set parent($root_b) $root_a
    set offset($root_b) [expr {$offset_a + $delta - $offset_b}]
    set key($root_a) [expr {min($key($root_a), $key($root_b))}]
}

# to sits at least weight above from
proc graph::at_least {from to weight {why ""}} {
    variable arcs
    lappend arcs [list $from $to $weight $why]
}

# the arcs so far, so that a caller can solve again with others in place of some
proc graph::arcs {} {
    variable arcs
    return $arcs
}

proc graph::set_arcs {list} {
    variable arcs
    set arcs $list
}

proc graph::bound {name value} {
    variable bounds
    lassign [find $name] root shift
    set value [expr {$value - $shift}]
    if {![info exists bounds($root)] || $value > $bounds($root)} {
        set bounds($root) $value
    }
}

# A bound that grows with the edge itself: the edge goes to the first
# position at or above it where command (called with the position) is content.
# The command must never move a position down.
proc graph::snap {name command} {
    variable snaps
    lappend snaps [list $name $command]
}

proc graph::value {values name} {
    lassign [find $name] root shift
    expr {[dict get $values $root] + $shift}
}

# Longest path from the bounds. Variables are relaxed in source order, so
# each arc against that order can cost one more pass; the pass limit is one
# more than their count, and a change in the pass after it means a positive
# cycle, which is an infeasible cell.
proc graph::solve {{floor -1000000000}} {
    variable parent
    variable key
    variable arcs
    variable bounds
    variable snaps

    set order [ordered [lmap name [array names parent] {
        expr {$parent($name) eq $name ? $name : [continue]}
    }]]
    set rank 0
    foreach root $order {
        set place($root) $rank
        incr rank
        set value($root) [expr {[info exists bounds($root)] ? $bounds($root) : $floor}]
        set incoming($root) {}
    }

    set backward 0
    foreach arc $arcs {
        lassign $arc from to weight why
        lassign [find $from] root_from shift_from
        lassign [find $to] root_to shift_to
        set weight [expr {$weight + $shift_from - $shift_to}]
        if {$root_from eq $root_to} {
            if {$weight > 0} {
                error "infeasible: $to must be above itself by $weight $why"
            }
            continue
        }
        lappend incoming($root_to) $root_from $weight [list $from $to $why]
        if {$place($root_from) > $place($root_to)} {
            incr backward
        }
    }
    set snapping {}
    foreach snap $snaps {
        lassign $snap name command
        lassign [find $name] root shift
        dict lappend snapping $root [list $shift $command]
        incr backward
    }

    set limit [expr {$backward + 1}]
    for {set pass 1} {$pass <= $limit + 1} {incr pass} {
        set changed 0
        foreach root $order {
            set best $value($root)
            foreach {from weight arc} $incoming($root) {
                set candidate [expr {$value($from) + $weight}]
                if {$candidate > $best} {
                    set best $candidate
                    set raised($root) [list $from $arc]
                }
            }
            if {[dict exists $snapping $root]} {
                foreach item [dict get $snapping $root] {
                    lassign $item shift command
                    set moved [expr {[{*}$command [expr {$best + $shift}]] - $shift}]
                    if {$moved < $best} {
                        error "graph: snap $command moved an edge down"
                    }
                    set best $moved
                }
            }
            if {$best > $value($root)} {
                set value($root) $best
                set changed 1
                set last $root
            }
        }
        if {!$changed} {
            variable pushes
            set pushes [array get raised]
            return [array get value]
        }
    }
    error "infeasible: the constraints still move after $limit passes, so they hold a positive cycle[cycle raised $last]"
}

# variables in source order, ties broken by name so that a run repeats
proc graph::ordered {roots} {
    variable key
    lsort -command [list apply {{key a b} {
        set difference [expr {[dict get $key $a] - [dict get $key $b]}]
        expr {$difference != 0 ? ($difference < 0 ? -1 : 1) : [string compare $a $b]}
    }} [array get key]] $roots
}

# the chain of arcs that set an edge's place in the last solve
proc graph::chain {name} {
    variable pushes
    array set raised $pushes
    lassign [find $name] node
    set arcs {}
    while {[info exists raised($node)] && [llength $arcs] < 12} {
        lassign $raised($node) from arc
        lassign $arc a b why
        lappend arcs "$a to $b $why"
        set node $from
    }
    join $arcs ", "
}

# the arcs of the cycle that the last raises lead round, for the message
proc graph::cycle {name start} {
    upvar 1 $name raised
    set node $start
    set seen {}
    while {[info exists raised($node)] && $node ni $seen} {
        lappend seen $node
        set node [lindex $raised($node) 0]
    }
    if {![info exists raised($node)]} {
        return ""
    }
    set arcs {}
    set first $node
    while 1 {
        lassign $raised($node) from arc
        lassign $arc a b why
        lappend arcs "$a to $b $why"
        set node $from
        if {$node eq $first || [llength $arcs] > 50} break
    }
    return ": [join [lreverse $arcs] {, }]"
}

# Highest position of every variable that the given tops allow through
# the arcs, as a dict from variable to value; a variable that no top
# reaches is missing. Snaps only push up, so they are left out here.
proc graph::ceilings {tops} {
    variable parent
    variable key
    variable arcs

    foreach name [array names parent] {
        if {$parent($name) eq $name} {
            set outgoing($name) {}
        }
    }
    dict for {name value} $tops {
        lassign [find $name] root shift
        set value [expr {$value - $shift}]
        if {![info exists ceiling($root)] || $value < $ceiling($root)} {
            set ceiling($root) $value
        }
    }
    set backward 0
    foreach arc $arcs {
        lassign $arc from to weight why
        lassign [find $from] root_from shift_from
        lassign [find $to] root_to shift_to
        if {$root_from eq $root_to} continue
        lappend outgoing($root_from) $root_to [expr {$weight + $shift_from - $shift_to}] [list $from $to $why]
        if {$key($root_from) > $key($root_to)} {
            incr backward
        }
    }
    set order [lreverse [ordered [array names outgoing]]]

    set limit [expr {$backward + 1}]
    for {set pass 1} {$pass <= $limit + 1} {incr pass} {
        set changed 0
        foreach root $order {
            foreach {to weight arc} $outgoing($root) {
                if {![info exists ceiling($to)]} continue
                set candidate [expr {$ceiling($to) - $weight}]
                if {![info exists ceiling($root)] || $candidate < $ceiling($root)} {
                    set ceiling($root) $candidate
                    set lowered($root) [list $to $arc]
                    set changed 1
                    set last $root
                }
            }
        }
        if {!$changed} {
            return [array get ceiling]
        }
    }
    error "infeasible: the ceilings still move after $limit passes, so the constraints hold a positive cycle[cycle lowered $last]"
}
