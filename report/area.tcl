proc fail {message} {
    puts stderr "report/area.tcl: $message"
    exit 1
}

proc setting {name} {
    if {[info exists ::env($name)]} {
        return [string trim $::env($name)]
    }
    return ""
}

# Each reader runs with its messages captured, so that a failure can repeat
# the cell, line or token that the reader itself named. A DEF or database
# is read strictly, and any warning fails, because the DEF reader warns
# when it drops a component.
proc run_reader {file command strict} {
    global warnings
    if {![file isfile $file] || ![file readable $file]} {
        fail "$file: no such file"
    }
    utl::redirectStringBegin
    set failed [catch {uplevel #0 $command} message]
    set log [utl::redirectStringEnd]
    set notes [lsearch -all -inline -regexp [split $log \n] {^\[(WARNING|ERROR) }]
    if {$failed || ($strict && [llength $notes] > 0)} {
        if {[llength $notes] == 0} {
            lappend notes $message
        }
        fail "$file: [lindex $command 0] failed: [join $notes {; }]"
    }
    foreach note $notes {
        lappend warnings "[lindex $command 0] $file: $note"
    }
}

proc decimal4 {units} {
    format %d.%04d [expr {$units / 10000}] [expr {$units % 10000}]
}

# dbu squared to units of 0.0001 um2, rounded half up in integers
proc area_units {dbu2} {
    global dbu
    set scale [expr {$dbu * $dbu}]
    expr {(2 * $dbu2 * 10000 + $scale) / (2 * $scale)}
}

proc length_units {length} {
    global dbu
    expr {(2 * $length * 10000 + $dbu) / (2 * $dbu)}
}

proc microns {length} {
    global dbu
    format %.3f [expr {double($length) / $dbu}]
}

proc figure_units {name value} {
    if {![string is double -strict $value] || $value < 0} {
        fail "AREA_LESSON: $name has no figure, got '$value'"
    }
    expr {round($value * 10000)}
}

# OpenSTA keeps a Liberty area as a 32-bit float, so 20.0192 reads back as
# 20.019199. The area is rounded to 0.0001 um2, the report's resolution.
proc liberty_units {name} {
    global liberty
    if {$liberty eq ""} {
        return ""
    }
    set cells [get_lib_cells -quiet */$name]
    if {[llength $cells] == 0} {
        return ""
    }
    expr {round([get_property [lindex $cells 0] area] * 10000)}
}

# inputs
set lefs [setting AREA_LEF]
set def [setting AREA_DEF]
set odb [setting AREA_ODB]
set verilog [setting AREA_VERILOG]
set top [setting AREA_TOP]
set liberty [setting AREA_LIBERTY]
set cells [setting AREA_CELLS]
set flow [setting AREA_FLOW]
set lesson [setting AREA_LESSON]

set given {}
foreach {name value} [list AREA_DEF $def AREA_ODB $odb AREA_VERILOG $verilog] {
    if {$value ne ""} {
        lappend given $name
    }
}
if {[llength $given] != 1} {
    fail "set exactly one of AREA_DEF, AREA_ODB and AREA_VERILOG (given: [expr {[llength $given] ? [join $given {, }] : {none}}])"
}
if {$odb ne "" && $lefs ne ""} {
    fail "AREA_LEF is not read with AREA_ODB, which holds its own LEF"
}
if {$odb eq "" && $lefs eq ""} {
    fail "AREA_LEF is not set"
}
if {$verilog ne "" && $top eq ""} {
    fail "AREA_TOP is not set, and AREA_VERILOG needs it"
}
if {$verilog ne "" && $liberty eq ""} {
    fail "AREA_LIBERTY is not set, and AREA_VERILOG needs it"
}
if {[llength $liberty] > 1} {
    fail "AREA_LIBERTY takes one Liberty file, got [llength $liberty]"
}
if {$flow ne "" && ![string is double -strict $flow]} {
    fail "AREA_FLOW is not a number: '$flow'"
}
if {[llength $lesson] % 2 != 0} {
    fail "AREA_LESSON must hold NAME FIGURE pairs, got '$lesson'"
}

# read
set warnings {}
foreach lef $lefs {
    run_reader $lef [list read_lef $lef] 0
}
if {$liberty ne ""} {
    run_reader $liberty [list read_liberty $liberty] 0
}
if {$def ne ""} {
    set source $def
    run_reader $def [list read_def $def] 1
} elseif {$odb ne ""} {
    set source $odb
    run_reader $odb [list read_db $odb] 1
} else {
    set source $verilog
    run_reader $verilog [list read_verilog $verilog] 0
    run_reader $verilog [list link_design $top] 0
}
set placed [expr {$verilog eq ""}]

set block [ord::get_db_block]
if {$block eq "NULL"} {
    fail "$source: no design was read"
}
set dbu [$block getDbUnitsPerMicron]

# sum
set sum 0
set instances 0
set taps 0
set spacers 0
set unplaced 0
set counts {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    switch -- [$master getType] {
        CORE_SPACER {
            incr spacers
            continue
        }
        CORE_WELLTAP {
            incr taps
        }
    }
    incr instances
    if {![$inst isPlaced]} {
        incr unplaced
    }
    dict incr counts [$master getName]
    incr sum [expr {[$master getWidth] * [$master getHeight]}]
}
if {$instances == 0} {
    fail "$source: no instances other than $spacers spacers"
}
set sum_units [area_units $sum]
if {$placed && [llength [$block getRows]] == 0} {
    fail "$source: no rows, so no core for the utilization"
}

# masters
set database [ord::get_db]
set liberty_sum 0
set lacking {}
set rows {}
foreach name [lsort [dict keys $counts]] {
    set master [$database findMaster $name]
    set count [dict get $counts $name]
    set unit [area_units [expr {[$master getWidth] * [$master getHeight]}]]
    set row [list $name $count "[microns [$master getWidth]] x [microns [$master getHeight]]" \
        [decimal4 $unit] [decimal4 [expr {$count * $unit}]]]
    if {$liberty ne ""} {
        set liberty_unit [liberty_units $name]
        if {$liberty_unit eq ""} {
            lappend lacking $name
            set liberty_unit $unit
            lappend row "[decimal4 $liberty_unit] (LEF)"
        } else {
            lappend row [decimal4 $liberty_unit]
        }
        lappend row [decimal4 [expr {$count * $liberty_unit}]]
        incr liberty_sum [expr {$count * $liberty_unit}]
    }
    lappend rows $row
}

# unit areas of named cells, and of masters that the lesson names
set named $cells
foreach {name value} $lesson {
    if {$name ni {cell_area instances taps spacers core_width core_height} && $name ni $named} {
        lappend named $name
    }
}
set units {}
foreach name $named {
    set master [$database findMaster $name]
    if {$master eq "NULL"} {
        fail "$name: no LEF macro of that name, so it has no unit area"
    }
    set unit [area_units [expr {[$master getWidth] * [$master getHeight]}]]
    dict set units $name [list $unit [liberty_units $name] \
        "[microns [$master getWidth]] x [microns [$master getHeight]]"]
}

# report
puts "area of $source"
puts [format "  %-14s %d" instances $instances]
puts [format "  %-14s %d" taps $taps]
puts [format "  %-14s %d, left out of the sum" spacers $spacers]
if {$placed} {
    puts [format "  %-14s %d" unplaced $unplaced]
    set core [$block getCoreArea]
    set core_width [$core dx]
    set core_height [$core dy]
    set core_area [expr {$core_width * $core_height}]
    puts [format "  %-14s %s x %s um in %d rows, %s um2" core [microns $core_width] \
        [microns $core_height] [llength [$block getRows]] [decimal4 [area_units $core_area]]]
    puts [format "  %-14s %.2f %%" utilization [expr {100.0 * $sum / $core_area}]]
}
puts [format "  %-14s %s um2" "cell area" [decimal4 $sum_units]]
if {$liberty ne ""} {
    puts [format "  %-14s %s um2" "Liberty area" [decimal4 $liberty_sum]]
}

puts ""
set header [list master count "LEF (um)" "unit (um2)" "total (um2)"]
set layout "  %-34s %5s  %-15s %11s %12s"
if {$liberty ne ""} {
    lappend header "Liberty unit" "Liberty total"
    append layout " %15s %14s"
}
puts [format $layout {*}$header]
foreach row $rows {
    puts [format $layout {*}$row]
}
foreach name $lacking {
    puts "  $name is not in the Liberty $liberty, so its LEF area stands in the Liberty sum"
}

if {[dict size $units] > 0} {
    puts ""
    foreach name [dict keys $units] {
        lassign [dict get $units $name] unit liberty_unit size
        set line [format "  %-34s LEF %s um, %s um2" $name $size [decimal4 $unit]]
        if {$liberty ne "" && $liberty_unit eq ""} {
            append line ", not in the Liberty, so the LEF area stands"
        } elseif {$liberty ne ""} {
            append line ", Liberty [decimal4 $liberty_unit] um2"
        }
        puts $line
    }
}

if {[llength $warnings] > 0} {
    puts ""
    puts "  reader warnings"
    foreach warning $warnings {
        puts "  $warning"
    }
}

# lesson
if {$lesson ne ""} {
    set figures {}
    set notes {}
    foreach {name value} $lesson {
        switch -- $name {
            cell_area {
                lappend figures [list "cell area (LEF)" $sum_units [figure_units $name $value] area]
                if {$liberty ne ""} {
                    lappend figures [list "cell area (Liberty)" $liberty_sum [figure_units $name $value] area]
                }
            }
            instances - taps - spacers {
                if {![string is integer -strict $value]} {
                    fail "AREA_LESSON: $name has no count, got '$value'"
                }
                lappend figures [list $name [set $name] $value count]
            }
            core_width - core_height {
                if {!$placed} {
                    fail "AREA_LESSON: $name needs a placed design, and AREA_VERILOG has none"
                }
                lappend figures [list "$name (um)" [length_units [set $name]] [figure_units $name $value] area]
            }
            default {
                lassign [dict get $units $name] unit liberty_unit
                lappend figures [list "$name (LEF)" $unit [figure_units $name $value] area]
                if {$liberty ne ""} {
                    if {$liberty_unit eq ""} {
                        lappend notes "$name is not in the Liberty, so only its LEF area is compared"
                    } else {
                        lappend figures [list "$name (Liberty)" $liberty_unit [figure_units $name $value] area]
                    }
                }
            }
        }
    }

    puts ""
    set layout "  %-42s %12s %12s  %s"
    puts [format $layout "lesson figure" here lesson ""]
    set differing {}
    foreach figure $figures {
        lassign $figure label here expected kind
        if {$kind eq "area"} {
            set shown [list [decimal4 $here] [decimal4 $expected]]
        } else {
            set shown [list $here $expected]
        }
        if {$here == $expected} {
            set verdict agrees
        } else {
            set verdict differs
            lappend differing $label
        }
        puts [format $layout $label {*}$shown $verdict]
    }
    foreach note $notes {
        puts "  $note"
    }
    if {[llength $differing] == 0} {
        puts "lesson: all [llength $figures] figures agree"
    } else {
        puts "lesson: [llength $differing] of [llength $figures] figures differ: [join $differing {, }]"
    }
}

# flow
if {$flow ne ""} {
    set gap [expr {abs($flow - double($sum) / ($dbu * $dbu))}]
    if {$gap > 0.0001} {
        fail [format "%s: cell area %s um2 and AREA_FLOW %s um2 are %.6f um2 apart, more than 0.0001 um2" \
            $source [decimal4 $sum_units] $flow $gap]
    }
    puts [format "flow: AREA_FLOW %s um2 is within 0.0001 um2 of the cell area (%.6f um2 apart)" $flow $gap]
}
