read_db $::env(FLOORPLAN)
puts [format %.6f [expr {[rsz::design_area] * 1e12}]]
