# Run as: FORM=magic|plain OUT=folder magic -dnull -noconsole -rcfile <sky130A.magicrc> magic_forms.tcl
# The shapes of the library's inv_1 saved again by Magic, in the label forms
# that Magic writes (FORM magic: font labels, sticky labels, ports with a
# shape, a comment label, ports on the wells, the input pad in a subcell) or
# in plain rlabel lines (FORM plain), into OUT/FORM/uxret_hd__forms.mag.

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set form $::env(FORM)
set folder [file join $::env(OUT) $form]
file mkdir $folder
drc off

# shapes of a saved layout as {layer x1 y1 x2 y2}, in its 0.005 um unit
proc shapes {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set found {}
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer ni {labels properties end checkpaint} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend found [list $layer $x1 $y1 $x2 $y2]
        }
    }
    return $found
}

proc paint_shape {shape} {
    lassign $shape layer x1 y1 x2 y2
    box [expr {$x1 * 0.005}]um [expr {$y1 * 0.005}]um [expr {$x2 * 0.005}]um [expr {$y2 * 0.005}]um
    paint $layer
}

# A label has a font in the magic form and none in the plain one. A layer
# written -layer makes the label sticky.
proc name {text layer x1 y1 x2 y2 {sticky 0}} {
    global form
    box [expr {$x1 * 0.005}]um [expr {$y1 * 0.005}]um [expr {$x2 * 0.005}]um [expr {$y2 * 0.005}]um
    if {$form eq "plain"} {
        label $text c $layer
    } elseif {$sticky} {
        label $text FreeSans 0.17um 0 0 0 c -$layer
    } else {
        label $text FreeSans 0.17um 0 0 0 c $layer
    }
}

proc port_of {index direction use {shape ""}} {
    port make $index
    port class $direction
    port use $use
    if {$shape ne ""} {
        port shape $shape
    }
}

# the input pad is the poly contact and the li1 round it
set pad {}
set body {}
foreach shape [shapes [file join $root cells inv_1 uxret_hd__inv_1.mag]] {
    lassign $shape layer x1 y1 x2 y2
    if {$layer in {polycont locali} && $x1 >= 29 && $x2 <= 110 && $y1 >= 211 && $y2 <= 259} {
        lappend pad $shape
    } else {
        lappend body $shape
    }
}
if {$form eq "magic"} {
    cellname create uxret_hd__forms_pad
    load uxret_hd__forms_pad
    foreach shape $pad {
        paint_shape $shape
    }
    save [file join $folder uxret_hd__forms_pad]
}

cellname create uxret_hd__forms
load uxret_hd__forms
foreach shape $body {
    paint_shape $shape
}
if {$form eq "magic"} {
    addpath $folder
    box 0 0 0 0
    getcell uxret_hd__forms_pad child 0 0 parent 0 0
} else {
    foreach shape $pad {
        paint_shape $shape
    }
}

name A locali 29 221 63 255
port_of 1 input signal
name Y locali 213 221 247 255 1
port_of 6 output signal
name VGND metal1 0 -48 276 48
port_of 2 inout ground abutment
name VPWR metal1 0 496 276 592
port_of 5 inout power abutment
name VNB pwell 29 100 63 134
port_of 3 inout ground
name VPB nwell 29 400 63 434
port_of 4 inout power
if {$form eq "magic"} {
    box 0 0 0 0
    label forms c -comment
}

property FIXED_BBOX 0 0 1.38um 2.72um
property LEFclass CORE
property LEFsite unithd
save [file join $folder uxret_hd__forms]
quit -noprompt
