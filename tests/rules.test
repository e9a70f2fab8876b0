package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set table [file join $root rules target.tcl]
set cases [file join $root tests cases rules]
source [file join $root rules load.tcl]

# A copy of the real table with one line changed, so that it fails for that
# line only. The pattern must match exactly once.
proc derived {name pattern replacement} {
    global table scratch
    set handle [open $table]
    set text [read $handle]
    close $handle
    if {[regsub -line -all $pattern $text $replacement text] != 1} {
        error "derived $name: the pattern matches the table [regexp -line -all $pattern $text] times"
    }
    set path [file join $scratch $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A table that loads replaces the real one, which is loaded again so that
# later tests read the real values.
proc load_error {path} {
    global table
    if {![catch {target::load $path} message]} {
        target::load $table
        return "loaded"
    }
    return $message
}

set scratch [makeDirectory derived]

test rules-load {the rule table loads and checks itself} -body {
    target::load $table
} -result $table

# row and tracks

test rules-height-tracks {4.07 um is 11 met1 pitches of 0.37 um on the grid} -body {
    list [target::units row.height] [target::units met1.pitch] \
        [expr {[target::units row.height] == [target::get row.met1_tracks] * [target::units met1.pitch]}]
} -result {814 74 1}

test rules-height-off {a row one grid step off 11 pitches fails} -body {
    load_error [derived height {^entry row.height +4.07 } {entry row.height 4.075 }]
} -match glob -result {*derived/height.tcl: row.height 4.075 is not 11 met1 pitches of 0.37}

test rules-site-tracks {vertical tracks sit at the site centres} -body {
    list [target::get site.width] [target::get vertical.pitch] [target::get vertical.offset]
} -result {0.48 0.48 0.24}

# keep-outs

test rules-keepout-pairs {every listed pair of keep-outs adds up to its rule} -body {
    set short {}
    set checked 0
    foreach pair [target::pairs] {
        foreach a [dict get $pair first] {
            foreach b [dict get $pair second] {
                incr checked
                if {![target::pair_ok [target::get keepout.$a] [target::get keepout.$b] [dict get $pair rule]]} {
                    lappend short "$a $b"
                }
            }
        }
    }
    list $checked $short
} -result {84 {}}

test rules-pair-exact {keep-outs that meet their rule exactly pass, in both orders} -body {
    list [target::pair_ok 0.15 0.15 0.30] [target::pair_ok 0.19 0.11 0.30] [target::pair_ok 0.11 0.19 0.30]
} -result {1 1 1}

test rules-pair-short {a pair 0.005 um short fails, in both orders} -body {
    list [target::pair_ok 0.15 0.145 0.30] [target::pair_ok 0.145 0.15 0.30] \
         [target::pair_ok 0.19 0.105 0.30] [target::pair_ok 0.105 0.19 0.30]
} -result {0 0 0 0}

test rules-pair-table {a table whose keep-outs fall short does not load} -body {
    load_error [derived keepout {^entry keepout.mvndiff +0.15 } {entry keepout.mvndiff 0.145 }]
} -match glob -result {*derived/keepout.tcl:*: pair mvndiff mvndiff: keep-outs 0.145 + 0.145 are short of 0.30 (diff/tap.15a)}

# The p tap band lies 0.37 um below the N devices in y, so diff/tap.15b holds
# at any x and no side-edge pair of MV n diffusion with MV p tap is needed.
test rules-tap-band-gap {the p tap band holds diff/tap.15b in y, exactly} -body {
    set rows [lmap gap [target::gaps] {
        if {[dict get $gap low] ne "band.ptap.top" || [dict get $gap high] ne "band.ndevice.bottom"} continue
        list [dict get $gap rule] [dict get $gap source]
    }]
    list [expr {[target::units band.ndevice.bottom] - [target::units band.ptap.top]}] $rows \
         [load_error [derived tap_band {^entry mvndiff.to_mvpsubdiff +0.37 } {entry mvndiff.to_mvpsubdiff 0.375 }]]
} -match glob -result {74 {{0.37 diff/tap.15b}} {*derived/tap_band.tcl:*: gap band.ptap.top band.ndevice.bottom: 0.37 um is short of 0.375 (diff/tap.15b)}}

test rules-pair-rule {a pair's rule is found in either order} -body {
    list [target::pair_rule mvndiffc mvnmos] [target::pair_rule mvnmos mvndiffc] \
         [target::pair_rule mvpsubdiff mvpsubdiff] [target::pair_rule mvpdiff polycont]
} -result {0.055 0.055 0.27 0.235}

test rules-pair-rule-greatest {of two rows for one pair the greater rule wins, in both orders} -body {
    set rules {}
    foreach {name lines} {
        after  "pair {mvndiffc mvpdiffc} {mvnmos mvpmos} 0.055 licon.11\npair mvnmos mvndiffc 0.08 test"
        before "pair mvnmos mvndiffc 0.08 test\npair {mvndiffc mvpdiffc} {mvnmos mvpmos} 0.055 licon.11"
    } {
        target::load [derived greatest_$name {^pair \{mvndiffc mvpdiffc\} \{mvnmos mvpmos\} 0.055 licon.11$} $lines]
        lappend rules [target::pair_rule mvndiffc mvnmos] [target::pair_rule mvnmos mvndiffc]
    }
    set rules
} -cleanup {
    target::load $table
} -result {0.08 0.08 0.08 0.08}

test rules-pair-rule-missing {a pair with no row fails} -body {
    list [catch {target::pair_rule metal1 mvnmos} message] $message
} -result {1 {rule table: no pair row for metal1 and mvnmos}}

test rules-gap-table {a band 0.005 um too close to the n-well does not load} -body {
    load_error [derived gap {^entry band.ndevice.top +1.55 } {entry band.ndevice.top 1.555 }]
} -match glob -result {*derived/gap.tcl:*: gap band.ndevice.top nwell.bottom: 0.425 um is short of 0.43 (hvdifftap.18)}

test rules-factor-fit {the widest scaled hd devices fill their bands at most} -body {
    list [format %.4f [expr {[target::get width_factor.n] * [target::get source.ndevice.height]}]] \
         [format %.4f [expr {[target::get width_factor.p] * [target::get source.pdevice.height]}]]
} -result {0.6175 0.9500}

test rules-factor-edge {a factor that fills the n band to within a grid step loads} -body {
    load_error [derived factor_edge {^entry width_factor.n +0.95 } {entry width_factor.n 0.969 }]
} -result loaded

test rules-factor-past {a factor that overfills the n band does not load} -body {
    load_error [derived factor_past {^entry width_factor.n +0.95 } {entry width_factor.n 0.97 }]
} -match glob -result {*derived/factor_past.tcl:*: entry width_factor.n: 0.97 takes the hd 0.65 um device to 0.6305 um, past the 0.63 um band}

test rules-factor-past-p {a factor that overfills the p band does not load} -body {
    load_error [derived factor_past_p {^entry width_factor.p +0.95 } {entry width_factor.p 0.961 }]
} -match glob -result {*derived/factor_past_p.tcl:*: entry width_factor.p: 0.961 takes the hd 1.0 um device to 0.961 um, past the 0.96 um band}

# device row by hand

test rules-sites {a length takes the whole sites that hold it} -body {
    lmap length {0.48 0.485 1.44 1.445 0.005} {target::sites_for $length}
} -result {1 2 3 4 1}

test rules-sites-empty {no length holds no site} -body {
    list [catch {target::sites_for 0} message] $message
} -result {1 {0 um holds no site}}

# licon.5c goes in y where the column fits it, else in x
test rules-contacts-fit {contact columns at the edge of each enclosure} -body {
    lmap {height count} {0.63 2  0.625 2  0.59 2  0.29 1  0.285 1  0.25 1  0.97 3  0.965 3  0.93 3} {
        target::contact_enclosures $height $count
    }
} -result {{0.04 0.06} {0.06 0.04} {0.06 0.04} {0.04 0.06} {0.06 0.04} {0.06 0.04} {0.04 0.06} {0.06 0.04} {0.06 0.04}}

test rules-contacts-past {a column 0.005 um too tall for its device fails} -body {
    lmap {height count} {0.925 3  0.585 2  0.245 1} {
        catch {target::contact_enclosures $height $count} message
        set message
    }
} -result {{3 contacts do not fit across a 0.925 um device} {2 contacts do not fit across a 0.585 um device} {1 contacts do not fit across a 0.245 um device}}

# The hd inv_1 nfet (0.65 um, two contacts a side) comes out 0.615 um wide on
# the grid, which holds its two contacts only with licon.5a in y, so the row
# is 2 x (0.06 + 0.17 + 0.055) + 0.50 = 1.07 um. A single contact a side would
# give the review's 1.03 um. Either way 0.15 um keep-outs give 3 sites and
# the old 0.215 um give 4.
test rules-inv1-n-row {the inv_1 N row takes 3 sites at the table's keep-outs and 4 at 0.215 um} -body {
    set width [expr {[target::to_nm [target::get source.ndevice.height]] * [target::get width_factor.n]}]
    set width [expr {int($width) / [target::to_nm [target::get grid]] * [target::to_nm [target::get grid]] / 1000.0}]
    set rows {}
    foreach count {2 1} {
        lassign [target::contact_enclosures $width $count] along across
        set row [expr {2 * ([target::to_nm $along] + [target::to_nm [target::get licon.size]]
                            + [target::to_nm [target::pair_rule mvndiffc mvnmos]])
                       + [target::to_nm [target::get gate.length]]}]
        set table_row [expr {$row + 2 * [target::to_nm [target::get keepout.mvndiff]]}]
        set old_row [expr {$row + 2 * 215}]
        lappend rows [expr {$row / 1000.0}] \
            [target::sites_for [expr {$table_row / 1000.0}]] [target::sites_for [expr {$old_row / 1000.0}]]
    }
    list $width $rows
} -result {0.615 {1.07 3 4 1.03 3 4}}

# NPC band

test rules-npc-window {a poly contact anywhere in its window has its grown NPC inside the band} -body {
    lmap name {npc.bottom polycont.low polycont.high npc.top} {target::get $name}
} -result {1.64 1.74 2.075 2.22}

test rules-npc-low {a band 0.005 um above the lowest poly contact's NPC does not load} -body {
    load_error [derived npc_low {^entry npc.bottom +1.64 } {entry npc.bottom 1.645 }]
} -match glob -result {*derived/npc_low.tcl:*: gap npc.bottom polycont.low: 0.095 um is short of 0.10 (NPC grown round a poly contact)}

test rules-npc-high {a band 0.005 um below the highest poly contact's NPC does not load} -body {
    load_error [derived npc_high {^entry npc.top +2.22 } {entry npc.top 2.17 }]
} -match glob -result {*derived/npc_high.tcl:*: gap polycont.high npc.top: 0.095 um is short of 0.10 (NPC grown round a poly contact)}

test rules-npc-edge {a band that just holds the highest poly contact's NPC loads} -body {
    load_error [derived npc_edge {^entry npc.top +2.22 } {entry npc.top 2.175 }]
} -result loaded

test rules-npc-diffusion {a band 0.005 um too close to the N device contacts does not load} -body {
    list [load_error [derived npc_n {^entry npc.bottom +1.64 } {entry npc.bottom 1.635 }]] \
         [load_error [derived npc_p {^entry npc.top +2.22 } {entry npc.top 2.225 }]]
} -match glob -result {{*derived/npc_n.tcl:*: gap band.ndevice.top npc.bottom: 0.085 um is short of 0.09 (npc.4)} {*derived/npc_p.tcl:*: gap npc.top band.pdevice.bottom: 0.085 um is short of 0.09 (npc.4)}}

test rules-polycont-window {a poly contact window past licon.14 or licon.9 does not load} -body {
    list [load_error [derived polycont_low {^entry polycont.low +1.74 } {entry polycont.low 1.735 }]] \
         [load_error [derived polycont_high {^entry polycont.high +2.075 } {entry polycont.high 2.08 }]]
} -match glob -result {{*derived/polycont_low.tcl:*: gap band.ndevice.top polycont.low: 0.185 um is short of 0.19 (licon.14)} {*derived/polycont_high.tcl:*: gap polycont.high implant.middle: 0.105 um is short of 0.11 (licon.9)}}

# The bottom extension of the HVI hint is a choice above the HVI that Magic
# grows from the tap's p tap, and only that bound is a rule.
test rules-hvi-bottom {an HVI hint 0.08 um below the bottom edge loads, 0.075 um does not} -body {
    list [load_error [derived hvi_edge {^entry hvi.bottom_extension +0.195 } {entry hvi.bottom_extension 0.08 }]] \
         [load_error [derived hvi_past {^entry hvi.bottom_extension +0.195 } {entry hvi.bottom_extension 0.075 }]]
} -match glob -result {loaded {*derived/hvi_past.tcl:*: gap 0 hvi.bottom_extension: 0.075 um is short of 0.08 (HVI that Magic grows)}}

# NSDM to PSDM boundary

test rules-implant-boundary {the NSDM to PSDM boundary lies licon.9 above the poly contact window and psdm.5a below the P devices} -body {
    set boundary [target::to_nm [target::get implant.middle]]
    list [target::get implant.middle] \
        [expr {($boundary - [target::to_nm [target::get polycont.high]]) / 1000.0}] \
        [expr {([target::to_nm [target::get band.pdevice.bottom]] - $boundary) / 1000.0}]
} -result {2.185 0.11 0.125}

test rules-implant-boundary-past {a boundary 0.005 um low or high does not load} -body {
    list [load_error [derived implant_low {^entry implant.middle +2.185 } {entry implant.middle 2.18 }]] \
         [load_error [derived implant_high {^entry implant.middle +2.185 } {entry implant.middle 2.19 }]]
} -match glob -result {{*derived/implant_low.tcl:*: gap polycont.high implant.middle: 0.105 um is short of 0.11 (licon.9)} {*derived/implant_high.tcl:*: gap implant.middle band.pdevice.bottom: 0.12 um is short of 0.125 (psdm.5a)}}

# rail contacts

test rules-rail-contact {rail contacts are centred on the vertical tracks} -body {
    list [target::get rail.contact.offset] [target::get rail.contact.pitch] \
        [expr {[target::units rail.contact.offset] * 2 + [target::units mcon.size] == [target::units vertical.offset] * 2}]
} -result {0.155 0.48 1}

test rules-rail-contact-off {rail contacts 0.005 um either side of the track, or at the hd offset, do not load} -body {
    lmap offset {0.15 0.16 0.145} {
        load_error [derived rail_$offset {^entry rail.contact.offset +0.155 } "entry rail.contact.offset $offset "]
    }
} -match glob -result {{*derived/rail_0.15.tcl:*: entry rail.contact.offset: 0.15 puts the rail contact off the vertical track at 0.24, so a neighbour flipped in x merges it with its own (ct.1_b)} {*derived/rail_0.16.tcl:*: entry rail.contact.offset: 0.16 puts*} {*derived/rail_0.145.tcl:*: entry rail.contact.offset: 0.145 puts*}}

test rules-rail-contact-pitch {a rail contact pitch other than the site does not load} -body {
    load_error [derived rail_pitch {^entry rail.contact.pitch +0.48 } {entry rail.contact.pitch 0.46 }]
} -match glob -result {*derived/rail_pitch.tcl:*: entry rail.contact.pitch: 0.46 is not the site width 0.48}

# well taps

test rules-tap-table {the table's tap distance keeps every diffusion within 15 um} -body {
    set worst [target::tap_worst [target::get tap.distance] [target::get site.width]]
    list $worst [expr {$worst <= [target::get latchup.distance]}]
} -result {14.64 1}

test rules-tap-row-start {the first cell of a row is 14.4 + 0.24 um from its tap} -body {
    target::tap_reach 14.4 0.48 28.8
} -result 14.64

# An inner pair of rows 29.28 um long at d = 14.7: the odd row gets no tap
# (2d is past the end) and the even row's one tap at 14.4 um leaves the last
# cell 29.28 - 14.52 = 14.76 um away, more than the 14.52 um at the start.
test rules-tap-row-end {the last cell of a row can be the farthest} -body {
    target::tap_reach 14.7 0.24 29.28 0.48
} -result 14.76

test rules-tap-past {one site more of tap distance puts a diffusion past 15 um} -body {
    target::tap_worst 14.88 0.48
} -result 15.12

test rules-tap-past-table {a table with that distance does not load} -body {
    load_error [derived tap {^entry tap.distance +14.4 } {entry tap.distance 14.88 }]
} -match glob -result {*derived/tap.tcl:*: entry tap.distance: 14.88 lets a diffusion lie 15.12 um from a tap of its well, past latchup.distance 15.0}

test rules-tap-openroad {openroad's tapcell places taps where the model says} -setup {
    set work [makeDirectory tapcell]
    set site [target::get site.width]
    set height [target::get row.height]
    set handle [open [file join $work cells.lef] w]
    puts $handle [string map [list @site $site @height $height] {VERSION 5.8 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE uxret_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE @site BY @height ;
END uxret_hv
LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH @site ;
  WIDTH 0.17 ;
END li1
MACRO tap_1
  CLASS CORE WELLTAP ;
  SIZE @site BY @height ;
  SYMMETRY X Y ;
  SITE uxret_hv ;
END tap_1
MACRO load_1
  CLASS CORE ;
  SIZE @site BY @height ;
  SYMMETRY X Y ;
  SITE uxret_hv ;
END load_1
END LIBRARY}]
    close $handle
    set handle [open [file join $work top.v] w]
    puts $handle "module top ();\n  load_1 u1 ();\nendmodule"
    close $handle
    set handle [open [file join $work place.tcl] w]
    puts $handle "cd [list $work]"
    puts $handle {
        read_lef cells.lef
        read_verilog top.v
        link_design top
        initialize_floorplan -die_area {0 0 60.5 21} -core_area {0 0 60.5 21} -site uxret_hv
        tapcell -distance $::env(DISTANCE) -tapcell_master tap_1
        set block [ord::get_db_block]
        foreach row [$block getRows] {
            set box [$row getBBox]
            puts "uxret: row [$box yMin] [$box xMin] [$box xMax]"
        }
        foreach inst [$block getInsts] {
            if {[[$inst getMaster] getName] eq "tap_1"} {
                puts "uxret: tap [lindex [$inst getLocation] 1] [lindex [$inst getLocation] 0]"
            }
        }
    }
    close $handle
} -body {
    set mismatches {}
    foreach distance [list [target::get tap.distance] 10] {
        set ::env(DISTANCE) $distance
        set output [exec openroad -no_init -no_splash -exit [file join $work place.tcl] </dev/null 2>@1]
        set rows {}
        set taps {}
        foreach line [split $output \n] {
            if {[regexp {^uxret: row (\d+) (\d+) (\d+)} $line -> y x0 x1]} {
                dict set rows $y [list $x0 $x1]
            } elseif {[regexp {^uxret: tap (\d+) (\d+)} $line -> y x]} {
                dict lappend taps $y $x
            }
        }
        set ys [lsort -integer [dict keys $rows]]
        if {[llength $ys] != 5} {
            lappend mismatches "$distance: [llength $ys] rows"
        }
        foreach y $ys index [lsearch -all $ys *] {
            lassign [dict get $rows $y] x0 x1
            set kind [expr {$index == 0 || $index == [llength $ys] - 1 ? "edge"
                            : $index % 2 ? "odd" : "even"}]
            set placed {}
            if {[dict exists $taps $y]} {
                set placed [lsort -integer [lmap x [dict get $taps $y] {expr {$x - $x0}}]]
            }
            set model [target::tap_columns $distance [expr {($x1 - $x0) / 1000.0}] $site $kind]
            if {$placed ne $model} {
                lappend mismatches "$distance row $index: openroad {$placed} model {$model}"
            }
        }
    }
    set mismatches
} -cleanup {
    unset -nocomplain ::env(DISTANCE)
    removeDirectory tapcell
} -result {}

# layer names

test rules-map-magic {every layer the table names is a type of sky130A, and a made-up one is not} -body {
    set names {}
    dict for {from to} [target::layer_map] {
        lappend names $from $to
    }
    foreach name [target::names] {
        if {[string match keepout.* $name]} {
            lappend names [string range $name 8 end]
        }
    }
    set unknown [target::unknown_types [concat $names ndiffusio mvnwire]]
    list [llength [lsort -unique $names]] $unknown
} -result {32 {ndiffusio mvnwire}}

# a bad table fails with a message

test rules-garbled {a garbled entry names the file, the line and the entry} -body {
    load_error [file join $cases garbled.tcl]
} -match glob -result {*/garbled.tcl:2: entry row.height: expects NAME VALUE UNIT SOURCE, got 3 words}

test rules-duplicate {a duplicate entry names both lines} -body {
    load_error [file join $cases duplicate.tcl]
} -match glob -result {*/duplicate.tcl:3: entry row.height: declared again (first at line 2)}

test rules-duplicate-map {a duplicate layer map fails} -body {
    load_error [file join $cases duplicate_map.tcl]
} -match glob -result {*/duplicate_map.tcl:3: map ndiff: declared again}

test rules-command {the table runs no command but its declarations} -body {
    load_error [file join $cases command.tcl]
} -match glob -result {*/command.tcl:2: invalid command name "set"}

test rules-garbled-rows {a pair or gap row with a word missing fails at its line} -body {
    list [load_error [derived short_pair {^pair metal1 metal1 0.14 met1.2$} {pair metal1 metal1 0.14}]] \
         [load_error [derived short_gap {^gap implant.upper +row.height +0.38 +n/psd.1$} {gap implant.upper row.height 0.38}]]
} -match glob -result {{*derived/short_pair.tcl:*: pair metal1: expects LAYERS LAYERS RULE SOURCE, got 3 words} {*derived/short_gap.tcl:*: gap implant.upper: expects LOW HIGH RULE SOURCE, got 3 words}}

# rules named by entry

test rules-named-rule {a pair or gap row that names an entry takes its value} -body {
    list [target::pair_rule mvpsubdiff mvpsubdiff] [target::pair_rule mvndiff mvpdiff] \
        [lmap gap [target::gaps] {
            if {[dict get $gap low] ne "band.ndevice.top" || [dict get $gap high] ne "nwell.bottom"} continue
            dict get $gap rule
        }]
} -result {0.27 0.30 0.43}

test rules-named-rule-past {an entry 0.005 um past what its gap row holds does not load} -body {
    list [load_error [derived named_tap {^entry mvtap.spacing +0.27 } {entry mvtap.spacing 0.275 }]] \
         [load_error [derived named_well {^entry mvndiff.to_nwell +0.43 } {entry mvndiff.to_nwell 0.435 }]]
} -match glob -result {{*derived/named_tap.tcl:*: gap 0 band.ptap.bottom+band.ptap.bottom: 0.27 um is short of 0.275 (diff/tap.3)} {*derived/named_well.tcl:*: gap band.ndevice.top nwell.bottom: 0.43 um is short of 0.435 (hvdifftap.18)}}

test rules-named-rule-unit {a row that names an entry of another unit fails at its line} -body {
    load_error [derived named_count {^pair metal1 metal1 0.14 met1.2$} {pair metal1 metal1 row.met1_tracks met1.2}]
} -match glob -result {*derived/named_count.tcl:*: pair rule row.met1_tracks: entry is in count, not um}

test rules-named-rule-unknown {a row whose rule is neither a length nor an entry fails at its line} -body {
    list [load_error [derived named_pair {^pair metal1 metal1 0.14 met1.2$} {pair metal1 metal1 metal1.spacing met1.2}]] \
         [load_error [derived named_gap {^gap implant.upper +row.height +0.38 +n/psd.1$} {gap implant.upper row.height implant.width n/psd.1}]]
} -match glob -result {{*derived/named_pair.tcl:*: pair: rule metal1.spacing is not a length in um} {*derived/named_gap.tcl:*: gap implant.upper row.height: *}}

test rules-unfinished {an unbalanced brace fails at its line} -body {
    load_error [file join $cases unfinished.tcl]
} -match glob -result {*/unfinished.tcl:2: unfinished command}

test rules-unknown {an entry the table does not define fails} -body {
    load_error [file join $cases unknown.tcl]
} -match glob -result {*/unknown.tcl:2: entry row.heigth: not an entry of the rule table}

test rules-offgrid {a length off the 0.005 um grid fails} -body {
    load_error [derived offgrid {^entry row.height +4.07 } {entry row.height 4.072 }]
} -match glob -result {*derived/offgrid.tcl:*: entry row.height: 4.072 is off the 0.005 um grid}

test rules-not-numeric {a length that is not a number fails} -body {
    load_error [derived numeric {^entry gate.length +0.50 } {entry gate.length 0.5o }]
} -match glob -result {*derived/numeric.tcl:*: entry gate.length: 0.5o is not a length in um}

test rules-area {an area that is not a positive decimal in um2 fails} -body {
    list [load_error [derived area_text {^entry area.locali .*$} {entry area.locali 0.05x1 um2 li.6}]] \
        [load_error [derived area_zero {^entry area.locali .*$} {entry area.locali 0.0 um2 li.6}]]
} -match glob -result {{*derived/area_text.tcl:*: entry area.locali: 0.05x1 is not an area in um2} {*derived/area_zero.tcl:*: entry area.locali: 0.0 is not an area in um2}}

test rules-missing {a missing entry fails} -body {
    load_error [derived missing {^entry tap.distance .*$} {}]
} -match glob -result {*derived/missing.tcl: entry tap.distance: missing}

test rules-missing-map {a missing layer map fails} -body {
    load_error [derived missing_map {^map scpmoshvt .*$} {}]
} -match glob -result {*derived/missing_map.tcl: map scpmoshvt: missing}

test rules-missing-file {a missing table fails} -body {
    load_error [file join $cases nothere.tcl]
} -match glob -result {*/nothere.tcl: cannot read it (*}

test rules-kept {a table that fails leaves the loaded one in place} -body {
    load_error [file join $cases garbled.tcl]
    target::get row.height
} -result 4.07

# source row, from the kit

test rules-source-row {the hd row as the kit's LEF gives it} -body {
    lmap name {site site_width row_height met1_pitch met1_offset li1_pitch rail_layer rail_width
               nwell_bottom nwell_top_extension pin_layer} {
        target::source_row $name
    }
} -result {unithd 0.46 2.72 0.34 0.17 0.46 met1 0.48 1.305 0.19 li1}

test rules-pdk-unset {without PDK_ROOT the table does not load} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    load_error $table
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {PDK_ROOT is not set; the source row is read from the kit's sky130_fd_sc_hd LEF}

test rules-nokit {a kit without the hd LEF fails with the file's name} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [makeDirectory nokit]
} -body {
    load_error $table
} -cleanup {
    set ::env(PDK_ROOT) $saved
    removeDirectory nokit
} -match glob -result {*/nokit/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef: cannot read it (*}

# other interpreters

test rules-magic-tcl {the loader runs in Magic's Tcl} -setup {
    set script [makeFile [list apply {{root} {
        source [file join $root rules load.tcl]
        target::load [file join $root rules target.tcl]
        puts "uxret: [target::get row.height] [target::get tap.distance]"
        quit -noprompt
    }} $root] magic_load.tcl]
} -body {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1]
    lsearch -inline -all [split $output \n] uxret:*
} -cleanup {
    removeFile magic_load.tcl
} -result {{uxret: 4.07 14.4}}

test rules-openroad-tcl {the loader runs in openroad} -setup {
    set script [makeFile [list apply {{root} {
        source [file join $root rules load.tcl]
        target::load [file join $root rules target.tcl]
        puts "uxret: [target::get row.height] [target::get tap.distance]"
    }} $root] openroad_load.tcl]
} -body {
    set output [exec openroad -no_init -no_splash -exit $script </dev/null 2>@1]
    lsearch -inline -all [split $output \n] uxret:*
} -cleanup {
    removeFile openroad_load.tcl
} -result {{uxret: 4.07 14.4}}

removeDirectory derived $cases
cleanupTests
