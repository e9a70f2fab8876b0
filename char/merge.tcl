# run as: tclsh char/merge.tcl LIBRARY CORNER OUTPUT CELL_GROUP ...
# Each CELL_GROUP file holds the one cell group that char/characterise.tcl
# wrote for the cell its name gives.

set folder [file dirname [file normalize [info script]]]
foreach part {library measure liberty} {
    source $folder/$part.tcl
}

if {$argc < 4} {
    puts stderr "usage: tclsh char/merge.tcl LIBRARY CORNER OUTPUT CELL_GROUP ..."
    exit 2
}
set fragments [lassign $argv library corner output]
file delete -force $output $output.part

proc stop {message} {
    global output
    file delete -force $output $output.part
    puts stderr "char/merge.tcl: $message"
    exit 1
}

if {[catch {char::library $library} setting] || [catch {char::corner $corner} conditions]} {
    stop [expr {[info exists conditions] ? $conditions : $setting}]
}
if {$corner ni [char::all_corners $library]} {
    stop "$library is not characterised at $corner"
}

set text [char::header $library $corner "make lib (tclsh char/merge.tcl $library $corner)"]
foreach path $fragments {
    set expected [file rootname [file tail $path]]
    if {[catch {open $path} handle]} {
        stop "$path: no cell group for $expected at $corner"
    }
    set body [read $handle]
    close $handle
    if {[catch {char::parse_liberty $body $path} tree]} {
        stop $tree
    }
    set found [lmap item $tree {concat [lrange $item 1 1] [lindex $item 2 0]}]
    if {[llength $tree] != 1 || [lindex $tree 0 0] ne "group" || [lindex $found 0] ne [list cell $expected]} {
        stop "$path: holds {[join $found {, }]}, not the one cell group $expected"
    }
    append text "\n" [string trimright $body] "\n"
}
append text "\}\n"

file mkdir [file dirname $output]
set handle [open $output.part w]
puts -nonewline $handle $text
close $handle
file rename -force $output.part $output
