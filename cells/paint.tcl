# painting procs shared by the drawing scripts of both rows
# lengths are in um

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index direction use} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port class $direction
    port use $use
}

# a new cell saved beside the script that draws it
# The cell is created empty rather than loaded from its old .mag, because
# erasing a loaded cell keeps its properties and so any hint the script dropped.
proc begin {cell sites} {
    cd [file dirname [file normalize [info script]]]
    cellname create $cell
    load $cell
    frame $sites
}

# The cell is checked before the save, which then leaves no pending area
# in the file.
proc save_checked {cell} {
    drc catchup
    save $cell
    puts "$cell: [drc list count total] Magic DRC errors"
    puts [drc listall why]
}
