# Figures of the lesson "Standard cells: the library's building blocks": the
# register comparison, the table of cells and the floorplan of version B,
# made with OpenROAD 26Q2 on sky130hd at 20 % utilization. Printed as the
# NAME FIGURE pairs that report/area.tcl takes in AREA_LESSON.

set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set unit [dict create \
    sky130_fd_sc_hd__edfxtp_1 30.0288 \
    sky130_fd_sc_hd__dfxtp_1 20.0192 \
    sky130_fd_sc_hd__mux2_1 11.2608 \
    $tap 1.2512]

set enable_flop 240.2304
set enable_flop_cells 8
set flop_mux 250.2400
set floorplan_area 267.7568
set floorplan_instances 30
set floorplan_taps 14
set floorplan_core {34.96 32.64}

# The lesson gives version A's floorplan only as the same 14 taps as version
# B's, so its area and instance count are derived from the lesson's figures.
set enable_flop_floorplan [format %.4f [expr {$enable_flop + $floorplan_taps * [dict get $unit $tap]}]]

set sets [dict create \
    enable_flop [list cell_area $enable_flop \
        sky130_fd_sc_hd__edfxtp_1 [dict get $unit sky130_fd_sc_hd__edfxtp_1] \
        $tap [dict get $unit $tap]] \
    flop_mux [list cell_area $flop_mux \
        sky130_fd_sc_hd__dfxtp_1 [dict get $unit sky130_fd_sc_hd__dfxtp_1] \
        sky130_fd_sc_hd__mux2_1 [dict get $unit sky130_fd_sc_hd__mux2_1] \
        $tap [dict get $unit $tap]] \
    enable_flop_floorplan [list cell_area $enable_flop_floorplan \
        instances [expr {$enable_flop_cells + $floorplan_taps}] taps $floorplan_taps] \
    flop_mux_floorplan [list cell_area $floorplan_area \
        instances $floorplan_instances taps $floorplan_taps \
        core_width [lindex $floorplan_core 0] core_height [lindex $floorplan_core 1]]]

if {$argc != 1 || ![dict exists $sets [lindex $argv 0]]} {
    puts stderr "usage: tclsh report/lesson.tcl [join [dict keys $sets] |]"
    exit 1
}
puts [dict get $sets [lindex $argv 0]]
