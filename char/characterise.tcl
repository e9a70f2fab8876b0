# run as: tclsh char/characterise.tcl LIBRARY CELL CORNER OUTPUT
# Writes the cell group of one cell at one corner. Its run folder is
# build/lib/run/LIBRARY/CORNER/CELL, and the ngspice output stays there.

set folder [file dirname [file normalize [info script]]]
foreach part {library function deck latch measure liberty} {
    source $folder/$part.tcl
}

if {$argc != 4} {
    puts stderr "usage: tclsh char/characterise.tcl LIBRARY CELL CORNER OUTPUT"
    exit 2
}
lassign $argv library base corner output
file delete -force $output $output.part

proc stop {message} {
    global library base corner output
    file delete -force $output $output.part
    puts stderr "char/characterise.tcl: $library $base at $corner: $message"
    exit 1
}

if {[catch {char::describe $library $base $corner} cell]} {
    stop $cell
}
set name [dict get $cell name]
set setting [char::library $library]
if {[catch {char::area [char::expand [dict get $setting lef] $library $base] $name [dict get $setting height]} area]} {
    stop $area
}

# deck and run
set run build/lib/run/$library/$corner/$base
file delete -force $run
file mkdir $run
set handle [open $run/deck.sp w]
puts -nonewline $handle [char::deck $cell]
close $handle

set began [clock milliseconds]
set env(OMP_NUM_THREADS) 1
set failed [catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp} sh $run >& $run/ngspice.out} problem]
set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
set handle [open $run/ngspice.out]
set text [read $handle]
close $handle
if {$failed} {
    stop "ngspice failed ($problem); its output is $run/ngspice.out"
}

# figures and the cell group
if {[catch {char::read_run $text $cell} measures]} {
    stop "$measures (in $run/ngspice.out)"
}
if {[dict exists $cell kind]} {
    set writer char::latch_group
} else {
    set writer char::cell_group
}
if {[catch {$writer $cell $measures $area} group]} {
    stop $group
}
file mkdir [file dirname $output]
set handle [open $output.part w]
puts -nonewline $handle $group
close $handle
file rename -force $output.part $output

set runs 0
foreach arc [dict get $cell arcs] {
    incr runs [expr {[llength [dict get $arc states]] * [llength [dict get $cell slews]] * [llength [dict get $cell loads]]}]
}
set searches [expr {[dict exists $cell searches] ? [llength [dict get $cell searches]] : 0}]
puts [format "%s at %s: %d arc runs, %d leakage states, %d bisections, ngspice %.1f s" \
    $name $corner $runs [llength [dict get $cell states]] $searches $seconds]
