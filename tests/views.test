package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc write_views {mag out {schematic default} {cell uxret_hd__inv_1}} {
    global root magicrc
    if {$schematic eq "default"} { set schematic [file join $root cells inv_1 uxret_hd__inv_1.spice] }
    set ::env(CELL) $cell
    set ::env(MAG) $mag
    set ::env(SCHEMATIC) $schematic
    set ::env(OUT) $out
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root views write.tcl] </dev/null 2>@1
    } output]
    list $status [lsearch -all -inline [split $output \n] views/*]
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc views_left {out} {
    glob -nocomplain -directory $out */uxret_hd__inv_1.*
}

test views-good {the source inv_1 gives all three views} -setup {
    set out [makeDirectory good]
} -body {
    lassign [write_views [file join $root cells inv_1 uxret_hd__inv_1.mag] $out] status messages
    list $status [lsort [lmap view [views_left $out] {file tail $view}]]
} -cleanup {
    removeDirectory good
} -result {0 {uxret_hd__inv_1.gds uxret_hd__inv_1.lef uxret_hd__inv_1.spice}}

test views-no-schematic {without a schematic the layout's port labels serve, and the log says so} -setup {
    set out [makeDirectory bare]
} -body {
    lassign [write_views [file join $root cells inv_1 uxret_hd__inv_1.mag] $out ""] status messages
    list $status $messages [llength [views_left $out]]
} -cleanup {
    removeDirectory bare
} -result {0 {{views/write.tcl: no schematic for uxret_hd__inv_1, so its ports are the layout's labels: A VGND VNB VPB VPWR Y}} 3}

test views-wrong-cell {a layout that holds another cell is refused} -setup {
    set out [makeDirectory wrong]
} -body {
    write_views [file join $root cells inv_1 uxret_hd__inv_1.mag] $out "" uxret_hd__conb_1
} -cleanup {
    removeDirectory wrong
} -match glob -result {1 {{views/write.tcl: no schematic for uxret_hd__conb_1*} {views/write.tcl: */uxret_hd__inv_1.mag holds uxret_hd__inv_1, not uxret_hd__conb_1}}}

# A snapshot of the folder before the run would hide an .ext left there by
# an earlier build, so the case asks for none at all.
test views-no-ext-in-source {extraction leaves no .ext file beside the source layout} -setup {
    set out [makeDirectory clean]
} -body {
    lassign [write_views [file join $root cells inv_1 uxret_hd__inv_1.mag] $out] status
    list $status [glob -nocomplain -directory [file join $root cells inv_1] *.ext] \
        [lmap path [glob -nocomplain -directory [file join $out ext uxret_hd__inv_1] *.ext] {file tail $path}]
} -cleanup {
    removeDirectory clean
} -result {0 {} uxret_hd__inv_1.ext}

test views-missing {a missing layout stops with its name} -setup {
    set out [makeDirectory missing]
} -body {
    write_views [file join $root tests cases views nothere uxret_hd__inv_1.mag] $out
} -cleanup {
    removeDirectory missing
} -match glob -result {1 {{views/write.tcl: */nothere/uxret_hd__inv_1.mag: cannot read it}}}

test views-label {a port without a label stops the build and leaves no view} -setup {
    set out [makeDirectory label]
    file mkdir [file join $out gds]
    close [open [file join $out gds uxret_hd__inv_1.gds] w]
} -body {
    lassign [write_views [file join $root tests cases views missing_label uxret_hd__inv_1.mag] $out] status messages
    list $status $messages [views_left $out]
} -cleanup {
    removeDirectory label
} -match glob -result {1 {{views/write.tcl: */missing_label/uxret_hd__inv_1.mag: no port label for A}} {}}

test views-garbled {a cut-off layout is refused} -setup {
    set out [makeDirectory garbled]
} -body {
    write_views [file join $root tests cases views garbled uxret_hd__inv_1.mag] $out
} -cleanup {
    removeDirectory garbled
} -match glob -result {1 {{views/write.tcl: */garbled/uxret_hd__inv_1.mag: not a whole sky130A layout}}}

test views-schematic {a schematic without the cell is refused} -setup {
    set out [makeDirectory schematic]
    set other [makeFile "* empty\n.subckt other A Y\n.ends\n" other.spice]
} -body {
    write_views [file join $root cells inv_1 uxret_hd__inv_1.mag] $out $other
} -cleanup {
    removeDirectory schematic
    removeFile other.spice
} -match glob -result {1 {{views/write.tcl: */other.spice: no .subckt uxret_hd__inv_1}}}

# classes and sites from the layout properties, on both rows
foreach {library site} {hd unithd hv uxret_hv} {
    foreach {cell class} {inv_1 CORE conb_1 CORE tap_1 {CORE WELLTAP} fill_1 {CORE SPACER} maj3_1 CORE} {
        test views-class-$library-$cell "uxret_${library}__$cell has LEF class $class and SITE $site" -body {
            set text [read_file [file join $root build $library lef uxret_${library}__$cell.lef]]
            list [regexp -line -inline {^\s*CLASS .*;} $text] [regexp -line -inline {^\s*SITE .*;} $text]
        } -result [list [list "  CLASS $class ;"] [list "  SITE $site ;"]]
    }
}

# Devices of a SPICE netlist as a sorted list of {model w l}, with w and l
# in nm so that 0.615 and 0.6150 agree. Parallel devices stay apart.
proc devices {path} {
    set found {}
    foreach line [split [read_file $path] \n] {
        if {![regexp -nocase {^[xm]} $line]} { continue }
        set model [lsearch -inline -glob $line sky130_fd_pr__*]
        regexp {\mw=([0-9.]+)} $line -> w
        regexp {\ml=([0-9.]+)} $line -> l
        lappend found [list $model [expr {round($w * 1000)}] [expr {round($l * 1000)}]]
    }
    lsort $found
}

# Magic extracted no nfet from a cell once it had written the cell's GDS,
# which these cases catch on every built cell.
foreach library {hd hv} {
    foreach cell {inv_1 conb_1 tap_1 fill_1 maj3_1 dicelatch_1} {
        set name uxret_${library}__$cell
        set schematic [expr {$library eq "hd" ? [file join $root cells $cell $name.spice] : [file join $root build hv spice $name.spice]}]
        test views-pex-$library-$cell "the extracted $name holds the devices of its schematic" -body {
            expr {[devices [file join $root build $library pex $name.spice]] eq [devices $schematic]}
        } -result 1
    }
}

test views-pex-inv_1 {the extracted hv inv_1 has its two thick-oxide devices at the converted sizes} -body {
    devices [file join $root build hv pex uxret_hv__inv_1.spice]
} -result {{sky130_fd_pr__nfet_g5v0d10v5 615 500} {sky130_fd_pr__pfet_g5v0d10v5 950 500}}

test views-pex-capacitance {the extracted hv inv_1 carries wiring capacitance on its output} -body {
    set sum 0.0
    foreach line [split [read_file [file join $root build hv pex uxret_hv__inv_1.spice]] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.e+-]+)f\s*$} $line -> a b value] && "Y" in [list $a $b]} {
            set sum [expr {$sum + $value}]
        }
    }
    expr {$sum > 0.1}
} -result 1

# site

test views-site {the SITE comes from the rule table} -setup {
    set out [file join [makeDirectory site] site.lef]
} -body {
    exec tclsh [file join $root views site.tcl] $out
    lrange [split [read_file $out] \n] 2 end
} -cleanup {
    removeDirectory site
} -result {{VERSION 5.7 ;} {BUSBITCHARS "[]" ;} {DIVIDERCHAR "/" ;} {} {SITE uxret_hv} {  CLASS CORE ;} {  SYMMETRY Y ;} {  SIZE 0.480 BY 4.070 ;} {END uxret_hv} {} {END LIBRARY} {}}

test views-site-no-table {a missing rule table is refused and nothing is written} -setup {
    set folder [makeDirectory site_missing]
} -body {
    list [catch {exec tclsh [file join $root views site.tcl] [file join $folder site.lef] [file join $folder nothere.tcl]} message] \
        [string map [list $folder/ ""] $message] [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory site_missing
} -match glob -result {1 {views/site.tcl: nothere.tcl: cannot read it*} {}}

# library LEF

proc library {output args} {
    global root
    set cases [file join $root tests cases views library]
    set status [catch {
        exec tclsh [file join $root views library.tcl] $output {*}[lmap name $args {file join $cases $name.lef}]
    } message]
    list $status [string map [list $cases/ ""] $message]
}

test views-library-order {the cells come out sorted whatever the order given} -setup {
    set folder [makeDirectory library_order]
} -body {
    library [file join $folder forward.lef] site one two
    library [file join $folder backward.lef] site two one
    set forward [read_file [file join $folder forward.lef]]
    list [expr {$forward eq [read_file [file join $folder backward.lef]]}] \
        [regexp -all -line -inline {^(?:SITE|MACRO) \S+$} $forward]
} -cleanup {
    removeDirectory library_order
} -result {1 {{SITE case_site} {MACRO case_one} {MACRO case_two}}}

test views-library-twice {a cell in two LEF files is refused} -setup {
    set folder [makeDirectory library_twice]
} -body {
    library [file join $folder out.lef] site one again
} -cleanup {
    removeDirectory library_twice
} -result {1 {views/library.tcl: again.lef: MACRO case_one is in another LEF too}}

test views-library-unended {a MACRO with no END of its name is refused} -setup {
    set folder [makeDirectory library_unended]
} -body {
    library [file join $folder out.lef] site unended
} -cleanup {
    removeDirectory library_unended
} -result {1 {views/library.tcl: unended.lef:2: MACRO case_two has no END case_two}}

test views-library-cut {a cell LEF with no END LIBRARY is refused} -setup {
    set folder [makeDirectory library_cut]
} -body {
    library [file join $folder out.lef] site cut
} -cleanup {
    removeDirectory library_cut
} -result {1 {views/library.tcl: cut.lef: no END LIBRARY, so the file is cut off}}

test views-library-no-site {a site LEF with no SITE is refused, and nothing is written} -setup {
    set folder [makeDirectory library_site]
} -body {
    list {*}[library [file join $folder out.lef] nosite one] [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory library_site
} -result {1 {views/library.tcl: nosite.lef: no SITE} {}}

test views-library-missing {a missing cell LEF is refused} -setup {
    set folder [makeDirectory library_missing]
} -body {
    library [file join $folder out.lef] site nothere
} -cleanup {
    removeDirectory library_missing
} -result {1 {views/library.tcl: nothere.lef: cannot read it}}

# Verilog models

proc model {name output} {
    global root
    set cases [file join $root tests cases views verilog]
    set status [catch {
        exec tclsh [file join $root views verilog.tcl] [file join $cases $name.v] $output
    } message]
    list $status [string map [list $cases/ ""] $message]
}

test views-verilog {the model takes the target cell's name and says where it came from} -setup {
    set folder [makeDirectory verilog]
} -body {
    model case_one [file join $folder target_one.v]
    lrange [split [read_file [file join $folder target_one.v]] \n] 0 2
} -cleanup {
    removeDirectory verilog
} -result {{// Generated by tclsh views/verilog.tcl from tests/cases/views/verilog/case_one.v.} {`timescale 1ns / 1ps} {module target_one (Y, A);}}

test views-verilog-two {a file with two modules is refused} -setup {
    set folder [makeDirectory verilog_two]
} -body {
    model case_two [file join $folder target_two.v]
} -cleanup {
    removeDirectory verilog_two
} -result {1 {views/verilog.tcl: case_two.v: holds the modules {case_two case_spare}, not the one module case_two}}

test views-verilog-name {a module named other than its file is refused} -setup {
    set folder [makeDirectory verilog_name]
} -body {
    model case_three [file join $folder target_three.v]
} -cleanup {
    removeDirectory verilog_name
} -result {1 {views/verilog.tcl: case_three.v: holds the modules {case_other}, not the one module case_three}}

test views-verilog-cut {a module with no endmodule is refused} -setup {
    set folder [makeDirectory verilog_cut]
} -body {
    list {*}[model case_cut [file join $folder target_cut.v]] [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory verilog_cut
} -result {1 {views/verilog.tcl: case_cut.v: module case_cut has no endmodule} {}}

test views-verilog-missing {a missing model is refused} -setup {
    set folder [makeDirectory verilog_missing]
} -body {
    model nothere [file join $folder target.v]
} -cleanup {
    removeDirectory verilog_missing
} -result {1 {views/verilog.tcl: nothere.v: cannot read it}}

cleanupTests
