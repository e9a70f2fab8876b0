# shared procs for the hand-placed source cells on the unithd row
# lengths are in um

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells paint.tcl]

# row, rails and well from the kit's LEF, through the rule table's loader
source [file join $root rules load.tcl]
target::load [file join $root rules target.tcl]
foreach fact {row_height site_width rail_width nwell_bottom nwell_top_extension nwell_side_overhang} {
    set $fact [target::source_row $fact]
}

# implant bands of the unithd row, full width so that they merge with any neighbour
set implant_bands {
    NSDM -0.19 1.015
    PSDM 1.355 2.91
    HVTP 1.25 2.72
    NPC 0.975 1.345
}

# met1 rail centred on its row edge, as x1 y1 x2 y2
proc rail {name width} {
    global row_height rail_width
    set edge [expr {$name eq "VPWR" ? $row_height : 0}]
    set half [expr {$rail_width / 2.0}]
    list 0 [expr {$edge - $half}] $width [expr {$edge + $half}]
}

# rails, wells and rail contacts common to every cell
proc frame {sites} {
    global row_height site_width nwell_bottom nwell_top_extension nwell_side_overhang
    set width [expr {$sites * $site_width}]
    set top $row_height

    rect nwell -$nwell_side_overhang $nwell_bottom [expr {$width + $nwell_side_overhang}] [expr {$top + $nwell_top_extension}]
    rect pwell 0 0 $width $nwell_bottom

    rect li1 0 -0.085 $width 0.085
    rect li1 0 [expr {$top - 0.085}] $width [expr {$top + 0.085}]
    rect metal1 {*}[rail VGND $width]
    rect metal1 {*}[rail VPWR $width]
    for {set i 0} {$i < $sites} {incr i} {
        set x [expr {$i * $site_width + 0.145}]
        rect mcon $x -0.085 [expr {$x + 0.17}] 0.085
        rect mcon $x [expr {$top - 0.085}] [expr {$x + 0.17}] [expr {$top + 0.085}]
    }
    return $width
}

proc supply_pins {width indices} {
    foreach {name index} $indices {
        switch $name {
            VGND { pin VGND metal1 {*}[rail VGND $width] $index inout ground }
            VPWR { pin VPWR metal1 {*}[rail VPWR $width] $index inout power }
            VNB  { pin VNB pwell 0.145 0.5 0.315 0.67 $index inout ground }
            VPB  { pin VPB nwell 0.145 2.0 0.315 2.17 $index inout power }
        }
    }
}

proc finish {cell sites class script {bands ""}} {
    global row_height site_width
    set width [expr {$sites * $site_width}]
    if {$bands eq ""} { set bands $::implant_bands }

    # box properties read bare numbers in lambda, so every length carries its unit
    property FIXED_BBOX 0 0 ${width}um ${row_height}um
    set hints [dict create]
    foreach {layer y1 y2} $bands {
        dict lappend hints $layer 0 ${y1}um ${width}um ${y2}um
    }
    dict for {layer boxes} $hints {
        property MASKHINTS_$layer {*}$boxes
    }

    property LEFclass $class
    property LEFsite unithd
    property LEFsymmetry "X Y"
    property drawing_script $script

    save_checked $cell
}
