# run as: openroad -exit -no_init flow/block.tcl, with BLOCK_OUT and PDK_ROOT set

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rules load.tcl]

proc fail {message} {
    puts stderr "flow/block.tcl: $message"
    exit 1
}

foreach name {BLOCK_OUT PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set out $::env(BLOCK_OUT)
set design tmr_reg8
set library uxret_hv
set cells {inv_1 conb_1 tap_1 fill_1 maj3_1 dicelatch_1}
set tech_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set utilization 20

if {[catch {target::load [file join $root rules target.tcl]} message]} {
    fail $message
}
set site [target::get site.name]
set row_height [target::um [target::get row.height]]
set met1_pitch [target::um [target::get met1.pitch]]
set met1_offset [target::um [target::get met1.offset]]
set vertical_pitch [target::um [target::get vertical.pitch]]
set vertical_offset [target::um [target::get vertical.offset]]
set rail_width [target::um [target::get rail.width]]
set tap_distance [target::um [target::get tap.distance]]

# libraries
set lefs [list $tech_lef [file join $root views site.lef]]
foreach cell $cells {
    lappend lefs [file join $root build hv lef ${library}__$cell.lef]
}
foreach lef $lefs {
    if {![file readable $lef]} {
        fail "$lef is missing"
    }
    read_lef $lef
}
set_thread_count 1

# netlist
read_verilog [file join $root flow $design.v]
link_design $design

# floorplan
# The core's lower left corner sits on a site and on a met1 track, so the
# tracks made from the die origin run over the cells' pin crossings.
set margin_x [expr {10 * $vertical_pitch}]
set margin_y [expr {2 * $row_height}]
initialize_floorplan -utilization $utilization -aspect_ratio 1 -site $site \
    -core_space [list $margin_y $margin_y $margin_x $margin_x]

# tracks
foreach layer {li1 met1 met2} {
    make_tracks $layer -x_offset $vertical_offset -x_pitch $vertical_pitch \
        -y_offset $met1_offset -y_pitch $met1_pitch
}
foreach layer {met3 met4 met5} {
    make_tracks $layer
}

# well taps
tapcell -distance $tap_distance -tapcell_master ${library}__tap_1

# power
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch [expr {60 * $vertical_pitch}] \
    -offset [expr {30 * $vertical_pitch}]
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# placement
# The library has no Liberty yet, so placement is wirelength driven and no
# timing step runs.
global_placement -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement
detailed_placement
check_placement -verbose
filler_placement ${library}__fill_1
check_placement

# routing
set_routing_layers -signal met1-met5
global_route
detailed_route -output_drc [file join $out $design.drc.rpt]
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    fail "detailed routing left $violations violations, listed in $out/$design.drc.rpt"
}

# results
write_db [file join $out $design.odb]
write_def [file join $out $design.def]

# report
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]
set core_width [expr {double([$core dx]) / $dbu}]
set core_height [expr {double([$core dy]) / $dbu}]
set cell_area [expr {[rsz::design_area] * 1e12}]
set counts {}
foreach inst [$block getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
set taps [expr {[dict exists $counts ${library}__tap_1] ? [dict get $counts ${library}__tap_1] : 0}]
set fills [expr {[dict exists $counts ${library}__fill_1] ? [dict get $counts ${library}__fill_1] : 0}]
set lines [list \
    "$design on SITE $site, written by flow/block.tcl" \
    "The library has no Liberty yet, so no timing step ran." \
    "" \
    [format "die            %.3f x %.3f um" [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]] \
    [format "core           %.3f x %.3f um, %d rows" $core_width $core_height [llength [$block getRows]]] \
    [format "cell area      %.6f um2" $cell_area] \
    [format "utilization    %.2f %%" [expr {100 * $cell_area / ($core_width * $core_height)}]] \
    "tap distance   $tap_distance um" \
    "taps           $taps" \
    "fill cells     $fills" \
    "routing        0 violations after detailed routing"]
set handle [open [file join $out $design.report] w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
exit 0
