Design review
=============

The tables below hold the findings of the reviews of the plan, each with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A test that belongs to a part not built yet is named by the item of the Order of work section of the uxret architecture that adds it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The vertical mapping moved rectangles without resizing them. The nfet gate of inv_1 widened from 0.65 to 0.75 um while its source and drain stayed 0.65 um wide, a size mismatch in LVS, and the gate poly and the Y strap came apart across the grown middle band.
     - serious
     - Both edges of every rectangle go through the band map. Source overlaps and abutments are constraints of the vertical pass, and a device's source, drain and contacts take its new W.
     - tcltest place-strap (inv_1's Y strap still reaches its top n contact and bottom p contact, and the gate poly both gates) and place-inv_1, place-conb_1, place-tap_1 and place-fill_1 (every connected shape of the source is one shape after placement). lvs of every retargeted cell in signoff/uxret_hv.toml, which passes on inv_1, conb_1, tap_1, fill_1, maj3_1 and dicelatch_1.
   * - R2
     - The x compaction constrained only pairs that overlap in y. Two li1 pads of maj3_1 offset 0.10 um in y and 0.30 um in x could close to 0.10 um against the 0.17 um of li.3.
     - serious
     - Every pair closer in y than its rule gets the x distance that makes the corner-to-corner distance legal, and every spacing is checked again in both axes after x is placed.
     - tcltest place-diagonal-inside and place-diagonal-outside (li1 pads 0.165 and 0.175 um apart in y get an x gap of 0.045 um and none), euclid-values, and magic-diagonal, in which Magic's DRC passes both placed pairs. The retargeter measures every pair again once placed and counts a pair too close as an error.
   * - R3
     - A one-site tap_1 or fill_1 with its n-well inside the outline is narrower than nwell.1 (0.84 um). At a row end, MV p diffusion 0.15 um from the edge has only 0.15 um of n-well against the 0.33 um of diff/tap.17 and diff/tap.19.
     - serious
     - The n-well runs 0.18 um past each side edge, MV p diffusion and MV n tap stay 0.15 um inside, and the HVI hint covers the overhang.
     - tcltest magic-one-site (the retargeted fill_1 alone, whose only error in Magic's full style is nwell.4) and make check-rows (every target cell between two uxret_hv__tap_1 in Magic's full style), and signoff's drc in signoff/uxret_hv.toml, which places each row cell between taps. drc at the row ends of the routed block is not built yet (item 5).
   * - R4
     - The thin_device fault could not fail LVS. An nfet with only its type left unconverted reads back from the GDS as nfet_g5v0d10v5 under the HVI hint, and the retargeter's own DRC stop turned the fault build into a crash instead of a catch.
     - serious
     - The patch leaves the inv_1 nfet in its full 1.8 V form (type, L 0.15 um, source W), so LVS fails on size. The retargeter writes its cell even with DRC errors, and fault builds rebuild one cell's views only. A type-only leftover is not a fault on this row, because the device is thick oxide in the GDS.
     - The [[fault]] thin_device in signoff/uxret_hv.toml, caught by lvs on inv_1 (W 0.65 um and L 0.15 um in the layout against W 0.615 um and L 0.5 um in the schematic). The patch also skips the n device band check, as H3 explains.
   * - R5
     - If the storage node pairs of dicelatch_1 are already far apart, the ignore_separation patch gives the same layout and is not caught.
     - serious
     - The retargeter prints each hardening row's slack and whether it bound. If no row of dicelatch_1 binds, the fault is planted on a cell under tests/cases/ whose row binds.
     - The retarget log of dicelatch_1, where both X1 X3 rows have no slack and bind the width, so the fault is planted on dicelatch_1 itself. The [[fault]] ignore_separation in signoff/uxret_hv.toml, caught by make check-separation on the target cell (X1 X3 0.300 um apart in p diffusion and 1.895 um in n diffusion).
   * - R6
     - The DICE latch is written through access NMOS that pass a weak 1, by whatever drives D and D_N. A slave written straight from a master storage node needs one 0.75 um pull-down and the access device in series to overcome two 1.5 um PMOS, and no check exercised that write. The load on D includes the storage nodes while GATE is high.
     - serious
     - No storage node drives another DICE cell's D or D_N directly, D and D_N come from matched drivers, and a write bench drives the latch through uxret_hv__inv_1 pairs with a stated Q load at tt, ss and sf. D and D_N capacitance is characterised with GATE high.
     - Not built yet. Item 6, characterisation (the write bench, and the liberty and arcs checks). The core PMOS of dicelatch_1 is sized from benches/write_margin (cells/dicelatch_1/sizing.rst), which writes the latch through inv_1 drivers on both rows.
   * - R7
     - CI did not fit a 2-core machine. Characterisation alone was budgeted at 120 CPU-minutes, so about 60 minutes on 2 cores before any signoff run.
     - serious
     - CI is budgeted at 60 minutes of wall time and 100 CPU-minutes. .ci/run prints each stage's wall and CPU time, and each landing that adds cells or corners is rehearsed once on two cores.
     - The stage times printed by .ci/run, and the two-core rehearsal noted for each landing that adds cells or corners.
   * - R8
     - Bisections driven from Tcl reloaded the combined models (about 9 s) at every step, 486 loads for a library at two corners and 72 CPU-minutes of loading alone.
     - serious
     - One deck for each cell and corner holds all its tables and searches, with each bisection a .control while loop limited by a step count. This is 18 loads for a library.
     - Not built yet. Item 6, characterisation (CPU time of make lib in the stage report).
   * - R9
     - One item of the order of work held the reset latch, the flip-flop and the rebuilt block, which is two characterisation passes, a full CI run and two hardened cells to place by hand, more than one item can hold.
     - serious
     - The item is split into three (items 9, 10 and 11), and both libraries are characterised before the sequential cells arrive.
     - No test. The fix is the order of work itself.
   * - R10
     - A fault build that reached make lib characterised every cell again, and with cut_voter_pulldown applied the maj3_1 measures never trigger, so the build crashed before the check.
     - minor
     - Fault builds run make views for their one cell and never characterise.
     - The [[fault]] cut_voter_pulldown in signoff/uxret_hd.toml builds with make views CELL=maj3_1 and is caught by logic on the source maj3_1. ignore_separation and thin_device are not built yet (item 4).
   * - R11
     - The strike bench loaded the models again for each of 24 strikes at a corner, and a command bench receives one cell's netlist, so it could not reach the plain latch.
     - minor
     - One deck writer feeds two command benches, one in each configuration. Current sources on every storage node are altered in a .control loop, so each corner costs one model load.
     - benches/strike/strike.tcl, the command bench strike of signoff/uxret_hv.toml on uxret_hv__dicelatch_1 and of signoff/compare.toml on uxret_cmp__plainlatch. Each corner runs one deck for the 24 strikes of the DICE latch, and one for the 4 strikes of the plain latch and one for its bisection. The CI run on commit 3be7a0e gives the figures of Strike test, Results.
   * - R12
     - OpenROAD's design area leaves out CORE SPACER masters, so a sum over a DEF holding fill_1 would be about five times the flow's figure at 20 % utilization, and a structural netlist holds no taps.
     - minor
     - fill_1 is CORE SPACER and tap_1 is CORE WELLTAP. The area is summed over the placed DEF without spacers, and netlist input serves only the kit figures.
     - Not built yet. Item 5, routed block and area report (area report against the flow's report).
   * - R13
     - The separation check traced diffusion under the gate, which joins every source to its drain, so every node reached VGND.
     - minor
     - Tracing uses only diffusion that is not covered by poly.
     - tests/test_separation.py, test_gate_does_not_join_source_to_drain (one node on each side of a gate measures the gate length, 0.150 um), run by make test.
   * - R14
     - The hand check of critical charge (node capacitance times half the supply, about 8 fC) is 5 to 10 times below the simulated value, because the restoring device removes most of a 100 ps pulse. It cannot catch a factor of 2.
     - minor
     - The plain latch's critical charge is compared with a second bisection on its schematic.
     - signoff spec plain_latch_qcrit_agreement in signoff/compare.toml, the layout's critical charge over the schematic's within 0.667 to 1.5 at tt, ss and ff. In the CI run on commit 3be7a0e it is 1.300, 1.352 and 1.253 (Strike test, Second measures).
   * - R15
     - OpenROAD's tapcell places inner-row taps two distances apart and starts the first and last rows one distance in, so a distance near 30 um leaves row-end cells more than 15 um from a tap.
     - minor
     - The rule table stores the value passed to tapcell, derived with the row ends included.
     - The rule-table tcltest case on the tap-distance derivation, with its row-end case. The routed drc at row ends is not built yet (item 5, routed block and area report).
   * - R16
     - Two one-site taps abutted at 0.48 um leave gaps under nsdm.1 and psdm.1 (0.38 um) between their implants. A fill between taps fails hvi.2a where the HVI that Magic grows from the tap's MV p tap ends 0.005 um below the fill's hinted HVI.
     - serious
     - Implant hints (NSDM, PSDM, and HVNTM where Magic generates it) are full-width bands at fixed heights, and the HVI hint runs past the top and bottom edges as well as the sides.
     - The rule table checks its implant and HVNTM bands against their widths and against their mirrors across a rail edge whenever it loads, and the tcltest case rules-load loads it. tcltest magic-taps-abut puts two retargeted tap_1 side by side, and a fill_1 between two, in Magic's full style with no error. signoff's abutment in signoff/uxret_hv.toml puts every pair of the five target cells side by side in every flip, 55 junctions in 10 rows, with no violation.
   * - R17
     - Half-rule keep-outs do not fit a one-site tap. MV n diffusion to MV p tap needs 0.37 um (diff/tap.15b), or 0.185 um a side, and the tap contact alone takes 0.17 um of the 0.48 um site.
     - serious
     - Each layer has its own keep-out in the rule table, chosen so that any two add up to their spacing rule (tap 0.155 um). The 0.215 um first given to MV n diffusion for this pair is gone since T2, because the taps now lie in their own bands and the band gap holds diff/tap.15b in y.
     - The rule-table tcltest cases on keep-out sums, in which a pair 0.005 um short fails, and rules-tap-band-gap for the band gap. make check-rows puts every target cell between two uxret_hv__tap_1, and signoff's abutment in signoff/uxret_hv.toml puts tap_1 beside every target cell in every flip.
   * - not taken
     - A source fill_1 with rails and n-well only equals the kit's fill_1 in first metal, so the original check would fail.
     - none
     - No change. The original check does not compare fill, tap or other cells with no device, and answers N/A for them.
     - The original check of signoff/uxret_hd.toml, whose report notes that cells with no device are not compared.

Found while building the rule table
-----------------------------------

These cases came up when the rule table was checked against the kit's Magic and KLayout decks and tried on a trial tap, fill and transistor pair in Magic's full DRC and the KLayout deck. Each changes a value of the architecture's Rule table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The plan kept MV n diffusion 0.34 um from the n-well (diff/tap.9). Magic's deck accepts that, but the kit's full KLayout deck (sky130A.lydrc) asks 0.43 um (hvdifftap.18, and hvdifftap.20 for an MV p tap), so a trial at 0.38 um passed Magic and failed that deck. sky130A_mr.drc, the KLayout deck that signoff runs, has no hvdifftap rule, so only the rule table's gap rows guard the 0.43 um.
     - serious
     - The bands keep 0.43 um from the n-well edge.
     - The gap rows of the rule table, checked whenever it loads (tcltest rules-load and rules-gap-table).
   * - B2
     - A one-site MV p tap between two logic cells cuts their HVNTM, because Magic keeps HVNTM 0.185 um from MV p taps, and leaves a gap under hvntm.2 (0.7 um). Taps beside the device bands therefore do not abut logic cells.
     - serious
     - The taps of tap_1 lie in their own bands along the rail edges, 0.135 um inside them, below and above full-width HVNTM and implant bands that every cell carries.
     - The gap rows of the rule table, and signoff's abutment in signoff/uxret_hv.toml, where tap_1 meets every other target cell in every flip.
   * - B3
     - With those bands the device room is 0.63 um for N and 0.96 um for P, so a width factor of 1.5 on the hd inv_1 (0.65 and 1.0 um) cannot fit the 4.07 um row, and the vertical pass would fail on every cell.
     - serious
     - The width factors are 0.95 for both polarities, so the widest hd devices fill the bands. A table whose factor overfills a band does not load.
     - tcltest rules-factor-fit, rules-factor-edge, rules-factor-past and rules-factor-past-p.
   * - B4
     - The HVI hint was to run 0.185 um past the top and bottom edges, short of the n-well, which runs 0.195 um past the top edge.
     - minor
     - The HVI hint runs 0.195 um past the top and bottom edges.
     - The gap rows of the rule table (hvnwell.9).

Second review
-------------

A second review of the revised plan raised three more cases. Each stood as a pending row until the part it concerns was built, and the outcome column gives what that part showed.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 17 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - outcome
   * - S1
     - The hardening table lists only the same-state pairs. A strike on an adjacent pair that raises Xi and lowers X(i+1) leaves both nodes floating at wrong values, and the two remaining nodes follow them, so the latch flips.
     - serious
     - Every pair that flips in the study goes into the hardening table and is struck in both states by the strike bench. Where a pair is defined by diffusion type, the separation check and the retargeter tell p diffusion from n diffusion.
     - uxret_hd__dicelatch_1 has the four typed adjacent rows in its hardening table, the retargeter keeps them, and make check-separation measures them on the GDS of both rows. The strike bench strikes every row of the table in both states on the extracted target latch.
     - The case holds on the target latch. In the CI run on commit 3be7a0e, at tt and ss, each adjacent row flipped it where Xi held 0 and X(i+1) held 1, each same-state row flipped it where both nodes were pushed away from their level, and no single-node strike flipped it (Strike test, Results). The case also holds in the schematic study benches/strike/pairs_schematic.spice at tt, 25 C and 3.3 V with 150 fC, where each adjacent pair flipped the latch in the state where the strike raised Xi and lowered X(i+1), and kept it in the other state. No single-node strike flipped it, and both same-state pairs flipped it in both states.
   * - S2
     - Setup and minimum pulse width were to be found with an ideal ramp and no output load, although Q and Q_N are storage nodes written through access NMOS. With the largest permitted loads on both, GATE closing at the Liberty limit can leave X1 and X2 unswitched, so the write is lost while timing analysis passes. The write bench loaded Q only and stated no GATE width or setup.
     - serious
     - Superseded in part by T3 and T5. The Liberty keeps signoff's definition of setup and pulse width, and the write bench drives D and D_N through uxret_hv__inv_1 with the largest load on both Q and Q_N, for both data values, timing GATE from the Liberty.
     - benches/write, a command bench of signoff/uxret_hv.toml at tt and ss and run by ``make corners`` at ff, sf and fs. Pending row uxret:review:write_at_liberty_limits.
     - The case holds. Both writes at the Liberty's setup, hold and pulse width are lost at tt and ss (W1).
   * - S3
     - The retargeter has no step that puts signal pins on the routing tracks. A 0.17 um pin from x = 0.35 to 0.52 um covers no vertical track (tracks at 0.24, 0.72 um and on), and no signoff check sees it.
     - serious
     - The retargeter rounds each pin onto a track crossing inside its relaxation. In x the bound on a pin's right edge only grows as its left edge moves right, so the relaxation still ends at the least solution and the pins add no site beyond what the source order forces. The project checks that every LEF pin covers a crossing. The source cells already place their li1 pins on crossings of the hd row's li1 tracks (vertical pitch 0.46 um, offset 0.23 um, horizontal pitch 0.34 um, offset 0.17 um), so the source side adds nothing to the problem.
     - The retargeter anchors each pin on the met1 track nearest its mapped place, and in x moves a pin's left edge up to the next position that covers a vertical track inside the relaxation (tcltest graph-snap-track, graph-snap-wide). checks/pins.tcl lists the crossings of every signal pin of lef/uxret_hv.lef and fails on a pin that covers none (make check-pins, run by make test). Its tcltest cases put a pin exactly on the contact square, 0.005 um short of it on the left and below, split over two rectangles that meet and two 0.005 um apart, and on another layer.
     - inv_1's A and Y pins and conb_1's HI and LO pins each cover one crossing in the placed cells.

Third review
------------

A third review worked the rule table through inv_1 and conb_1 on the 4.07 um row. A trial of the mended template, with inv_1, tap_1 and fill_1 drawn by hand on it and judged by signoff's drc, abutment, lvs and lef, passed once T6 was mended. The trial cells were not committed. T1, T2, T6 and T7 are mended in the rule table and the drawing procs. T3 to T5 change parts that are not built yet, so each stands as a pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The target row had no NPC band. Magic grows NPC 0.10 um round each poly contact and bridges it only inside one cell. An inv_1 input contact at its keep-out (x = 0.155 um) puts NPC 0.055 um from the edge, so inv_1 beside its mirror image leaves 0.11 um between NPC shapes against the 0.27 um of npc.2. conb_1 fails the same way at both edges.
     - serious
     - A full-width NPC band from 1.64 to 2.22 um, 0.09 um clear of both device bands (npc.4). Every poly contact lies between 1.74 and 2.075 um (licon.14 from the N devices, licon.9 with psdm.5a from the P devices), so its grown NPC lies inside the band. The table does not load if the band, the window or the clearances are 0.005 um short.
     - tcltest rules-npc-window, rules-npc-low, rules-npc-high, rules-npc-edge, rules-npc-diffusion and rules-polycont-window. The retargeter fails on a poly contact outside the window. signoff's abutment in signoff/uxret_hv.toml, where inv_1 and conb_1 meet their mirror images.
   * - T2
     - MV n diffusion kept 0.215 um from the side edges, a value left from the time when taps sat beside the device bands. inv_1's N row then takes 4 sites instead of 3.
     - serious
     - MV n diffusion and MV nmos keep 0.15 um (half diff/tap.15a) and MV n diffusion contacts 0.19 um. The side-edge pair of MV n diffusion with MV p tap is dropped, because the p tap band lies 0.37 um below the N devices and holds diff/tap.15b in y. Working inv_1 through showed that its 0.615 um nfet holds its two contacts a side only with licon.5a in y, so licon.5c's 0.06 um goes in x and the N row is 1.07 um, not the 1.03 um of the review. It takes 3 sites at 0.15 um keep-outs and 4 at 0.215 um either way.
     - tcltest rules-inv1-n-row, rules-contacts-fit, rules-contacts-past, rules-tap-band-gap and rules-pair-table. The retargeted inv_1 takes 3 sites (tcltest place-inv_1).
   * - T3
     - signoff's arcs check simulates each setup and pulse width with the library's ramp at the lightest table load and requires the cell to be disturbed at 70 % of it. Setup found with inv_1 drivers and 20 fF on Q and Q_N came out near 1.2 ns at tt against about 0.1 ns with the ramp at 1 fF, so such a Liberty value could not be confirmed.
     - serious
     - Setup, hold and pulse width are measured with the library's ramp, as signoff defines them. Where the load on Q and Q_N moves them materially, the constraint tables are indexed by output load if OpenSTA reads that cleanly, and otherwise the datasheet states the dependence.
     - signoff liberty and arcs on dicelatch_1 of both libraries at both corners, which simulate each setup, hold and pulse width at one table point. Setup moves by a factor of 4.6 to 16 from the least to the greatest load, so every constraint table is indexed by the load of its related output (Characterisation, The DICE latch).
   * - T4
     - Synthesis of tmr_reg8 through OpenROAD-flow-scripts onto uxret_hv failed. The flattened run merged the three register copies into one, ABC stopped on an RTL voter because the library has no 2-input gate, and before diceff_1 and buf_2 there is no flip-flop to map to and no clock buffer.
     - serious
     - The flow's platform comes with item 11, after diceff_1 and buf_2. The register is a module kept by hierarchy, the voters are uxret_hv__maj3_1 instances, and the block report fails unless it counts 24 flip-flops and 8 maj3.
     - Not built yet. Item 11, the block synthesised through OpenROAD-flow-scripts. Pending row uxret:review:block_synthesis.
   * - T5
     - A write bench with the drivers, loads, data values and corner of the searches that set its limits can only fail by the characteriser's rounding, and sf has no place in a configuration whose corners are tt and ss.
     - moderate
     - With T3 the Liberty comes from the ramp, so the write bench, which drives D and D_N through inv_1 with the largest loads and times GATE from the Liberty at the slews and loads it produces, is an independent check. It runs at tt and ss in signoff, and at sf through make corners with its result in the datasheet.
     - benches/write, with its own decks and its own reading of the Liberty, in signoff/uxret_hv.toml at tt and ss and in ``make corners`` at ff, sf and fs, where fs is the worst corner of the write margin study. It loses both writes at every corner (W1).
   * - T6
     - Rail contacts copied from the hd cells at x = 0.145 + 0.48 k um lie 0.02 um off those of a neighbour flipped in x, which shares the rail. The two merge into one 0.19 um mcon against ct.1_b, 58 times in the trial.
     - serious
     - The rule table holds the rail contact offset and pitch, 0.155 um and 0.48 um, which centre each contact on a vertical track. It also holds the MV diffusion contact enclosure as its pair of values, 0.04 um (licon.5a) and 0.06 um on one axis (licon.5c).
     - tcltest rules-rail-contact, rules-rail-contact-off (0.005 um either side of the track and the hd offset) and rules-rail-contact-pitch. The retargeter draws its rail contacts from these entries. signoff's abutment in signoff/uxret_hv.toml passes on every pair of target cells in every flip.
   * - T7
     - The source drawing procs loaded the old .mag and erased its paint, but its properties survived. A mask hint dropped from a drawing script stayed in the redrawn .mag, and the test that holds each .mag equal to its script could not see it.
     - minor
     - Each drawing starts from a cell created empty.
     - tcltest cells-redraw-hint, which drops the HVTP band from a copy of the drawing procs and redraws inv_1 over its old .mag. It fails with the old procs.

Found while building the retargeter
-----------------------------------

These cases came up when the retargeter was first run on the source cells and its results were put through Magic's DRC. None changes the rule table's values.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Magic's default style, drc(fast), leaves out rules that matter on the thick-oxide row (nwell.8, diff/tap.21, hvi.5, hvntm.1, hvntm.2, licon.16), while drc(full) flags nwell.4, LU.2 and LU.3 on every cell that has no tap of its own. A cell alone can therefore not be judged in the full style.
     - serious
     - The retargeter judges each cell alone in drc(fast). make check-rows puts every target cell between two uxret_hv__tap_1 and judges the row in drc(full), which is how signoff's drc treats row cells.
     - make check-rows, run by make test; tcltest magic-one-site and magic-taps-abut.
   * - C2
     - ``drc list count total`` gave 0 for a row whose one error (nwell.4 of a lone fill_1) belongs to the row cell, while ``drc listall why`` listed it.
     - moderate
     - The retargeter and the row check count the places that ``drc listall why`` gives.
     - tcltest magic-one-site, which failed while the count came from ``drc list count``.
   * - C3
     - poly.4 taken between every poly and diffusion shape holds a gate's poly extension 0.075 um from the diffusion beside its own gate, which meets it at the gate's corner. In inv_1 that asks 0.075 um where the source has 0.06 um, and the vertical pass found a positive cycle.
     - serious
     - Poly and diffusion that both touch one gate are not held apart.
     - tcltest place-inv_1, place-conb_1, place-tap_1 and place-fill_1.
   * - C4
     - A li1 pad compacted to its least width, 0.17 um square, misses li.6 (0.0561 um2).
     - serious
     - A li1 or metal1 shape that is one rectangle keeps the width that its placed height needs for its least area, from the rule table's area.locali and area.metal1.
     - tcltest magic-diagonal.
   * - C5
     - A pin moved only upward to the next met1 track pushed conb_1's LO pin into the upper contact of its column and maj3_1's Y pin into its p contacts.
     - serious
     - Each pin is anchored on the met1 track nearest its mapped place among those that the anchors above leave room for.
     - tcltest place-conb_1 and magic-same-twice on conb_1.

Found while building the views
------------------------------

These cases came up when the views of the target cells were first written and signed off.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - With the GDS written first, Magic's extraction of the same cell found the pfets of every target cell and none of its nfets. The extracted conb_1 held two devices against the schematic's four.
     - serious
     - views/write.tcl extracts before it writes the GDS and the LEF.
     - tcltest views-pex-hd-* and views-pex-hv-*, which hold the devices of every extracted netlist, by model, W and L, equal to its schematic's.
   * - V2
     - Magic wrote each .ext file beside the .mag it read, so the source views left extraction files under cells/, next to the committed layouts. ``extract path`` had no effect.
     - minor
     - The layout is read from a copy in build/LIBRARY/ext/CELL, and the extraction runs there.
     - tcltest views-no-ext-in-source.
   * - V3
     - A user's cell copied from uxret_hd__inv_1 as myinv.mag retargeted, but its views stopped, because the converted schematic kept the name uxret_hv__inv_1, and a .subckt renamed to myinv was refused by the converter.
     - moderate
     - The README tells a user to name the cell uxret_hd__NAME in its file and its .subckt, which works. Renaming a .subckt to the name that ``make retarget SRC=`` gives the cell is part of the converter's work on Magic's and the kit's netlist forms, which is not built yet.
     - The trial recorded in the README. The converter's renaming is not built yet.

Found while retargeting the hardened cells
------------------------------------------

These cases came up when the hardening table was added to the retargeter and dicelatch_1 was first retargeted and signed off.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The retargeted dicelatch_1 shorted Q to Q_N. Its Q pin lay in the source across a short li1 stub and a long li1 strap. The vertical pass moved the pin onto a track level with the stub, and the horizontal pass let it slide along the strap, so it came to rest off both and over a contact of X4. Magic merged the two ports, and the cell's LEF had no Q_N pin. The retargeter's DRC and spacing checks passed, because no two shapes had moved too close.
     - serious
     - In x a label slides only along the shapes that it overlaps at its placed y. Every label is checked once placed to lie on shapes of the node it lay on in the source and of no other, and a label that does not counts as an error of the cell.
     - tcltest labels-on-their-node (Q of dicelatch_1 lies on the node of X3 and not on that of X4) and labels-moved-off (a label moved onto another node, and one moved onto nothing, are both reported). lvs and lef of dicelatch_1 in signoff/uxret_hv.toml.
   * - H2
     - In dicelatch_1 the two X1 X3 rows hold the same shapes apart. Leaving either row out changes nothing, so a test by leaving one row out at a time reports that no row binds, although the table costs the cell a site.
     - moderate
     - A row binds if the cell is narrower without it, or wider with it alone than with no table. The log prints both site counts for each row and the width without the table.
     - tcltest hardening-binding and magic-dicelatch_1 (2 rows bind, 6 do not, 19 sites without the table, which a second run on a copy of the source with no table beside it repeats).
   * - H3
     - The thin_device fault as the plan states it, the nfet of inv_1 at its source W of 0.65 um, overfills the n device band of the target row (0.92 to 1.55 um, 0.63 um). The retargeter refuses the cell, which signoff counts as a crash and not as a catch.
     - moderate
     - The patch also skips the band check for the nfet, since a retargeter that leaves the device unconverted would not fit it to the thick-oxide band either. Magic then reports DRC errors, and the cell is still written for signoff to judge.
     - The [[fault]] thin_device, caught by lvs.

Found while routing the test block
----------------------------------

These cases came up when tmr_reg8 was first placed and routed on SITE uxret_hv and its area summed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - OpenROAD's detailed router stopped with DRT-0073, no access point, for D of dicelatch_1 and C of maj3_1. Every crossing of those li1 pins lay under met1 of another net, the D_N strap over D and the B strap over C, so no mcon could land on them. The pin check of finding S3 counted the crossings that a pin covers and not what lay above them, so it passed both. Routing on li1 did not help, because the router took no planar access to a cell's li1 pin.
     - serious
     - The retargeter adds li1 from such a pin to the nearest crossing where the router's mcon and pad clear the met1 of other nodes. maj3_1's C was boxed in by the li1 of its neighbouring regions, so its source now carries a li1 strip over the C gate between narrowed regions, which the retargeter runs on below the n-row met1. The pin check counts only crossings whose pad clears foreign met1, and the columns where a via from met2 lands on a met1 pin.
     - tcltest reach-* (each rule at and just past its limit, the nearer side in both orders, a jog, a boxed pin, and the pins of dicelatch_1 and maj3_1) and pins-landing-*. signoff's routed check on tmr_reg8.
   * - P2
     - OpenROAD's design area, rsz::design_area, carries single precision. For tmr_reg8 it gives 2856.163306 um2, and the sum of width times height over the DEF is 2856.1632 um2, so the two differ by 0.000106 um2 against a bound of 0.0001 um2.
     - minor
     - None in the project. The bound is kept, and signoff/pending lists a miss while it lasts.
     - ``make block``, which fails unless the miss is listed, and fails too once the areas agree while it is still listed.
   * - P3
     - The source row has the same fault as P1. dicelatch_1's D lies under four metal1 straps that span the cell, and maj3_1's C strip ends under the n-row metal1, so a block on unithd could not reach either pin.
     - moderate
     - Open. The source library's routed block comes later, and signoff/pending lists the pins with it.
     - none yet

Fourth review
-------------

A fourth review took the plan for a retargeter that takes cells drawn as the kit draws its hd cells, ran today's vertical pass on copies of the library's cells, and read the built GDS of the target cells with KLayout. K4 concerns cells already built and is mended. K1 to K3 and K5 to K8 concern the second form of the retargeter (item 8), so each stands as a pending row until it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K4
     - PSDM was painted from the n-well edge (1.98 um) upward, so every poly contact of the library, each at 1.82 to 1.99 um inside its window of 1.74 to 2.075 um, overlapped PSDM by 0.01 um, against licon.9 (0.11 um, no overlap). The built GDS showed it on every poly contact of inv_1 (1), conb_1 (2), maj3_1 (6) and dicelatch_1 (8), and on every instance in the routed block. The kit's KLayout deck marks licon.9 as not coded, and Magic checks poly contact to P diffusion only (0.235 um, licon.9 plus psdm.5a), which equals licon.9 only where PSDM hugs the diffusion, so nothing caught it.
     - serious
     - The NSDM to PSDM boundary moves to 2.185 um, psdm.5a below the P device band and licon.9 above the poly contact window, with a gap row for each in the rule table. The project measures licon.9 itself on every cell of both rows and on the routed block. The PSDM hole round a poly contact beside a P device comes with the second form of the retargeter, which first places contacts there.
     - tcltest rules-implant-boundary and rules-implant-boundary-past (the boundary 0.005 um low or high does not load). pytest test_uncoded (a contact 0.11 um from PSDM straight, diagonally and inside a hole, the same 0.105 um away, touching, overlapping by 0.005 um, two contacts in both orders, gates with no contact, gates with no PSDM, a missing, empty and garbled file). ``make check-uncoded`` in CI. The [[fault]] psdm_at_nwell in signoff/uxret_hv.toml, which puts the boundary back at the n-well edge and is caught on inv_1.
   * - draw
     - A draw of six rule-table entries, each lowered by 0.02 um, was caught five times by the rule loader. The sixth, mvtap.spacing, changed no cell, because no script read it and the pair and gap rows for diff/tap.3 held the same 0.27 um as a number. mvdiff.spacing, mvndiff.to_mvpsubdiff, mvndiff.to_nwell, mvpsubdiff.to_nwell, nwell.over_mvpdiff, nwell.over_mvnsubdiff and nwell.width were held twice in the same way.
     - minor
     - A pair or gap row may name an entry as its rule, and every row that held one of those lengths as a number now names its entry, so the table holds each length once. The NPC band rows cite npc.4, as the kit's KLayout deck names the rule of NPC to gate, where they cited licon.4.
     - tcltest rules-named-rule, rules-named-rule-past (mvtap.spacing and mvndiff.to_nwell 0.005 um above what their gap rows hold do not load), rules-named-rule-unit and rules-named-rule-unknown.
   * - draw 2
     - A second draw of six rule-table entries, with seed 20261220 and each lowered by 0.02 um, went through make retarget, make check-rows and the tcltest cases. Three were caught and two changed no cell. hvi.bottom_extension at 0.175 um in place of 0.195 um changed every cell and passed every check, signoff's drc, abutment and lvs on the five retargeted cells among them.
     - minor
     - The entry is a choice above a bound, not a rule. The only rule is its gap row, which holds the hint 0.08 um below the bottom edge, over the HVI that Magic grows from the tap's p tap. 0.195 um is the top's extension, so that a row flipped or not puts the edge of the block's HVI at one distance from the core edge, and the table's comment gives that reason.
     - tcltest rules-hvi-bottom (0.08 um loads and 0.075 um does not).

Found while characterising the DICE latch
-----------------------------------------

These cases came up when the DICE latch was first characterised and its write bench first run. W1 is open and needs a change to the cell.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The write bench drives D and D_N through uxret_hv__inv_1 with the greatest load on Q and Q_N and times GATE from the Liberty at the slews that it produces. Both writes are lost at tt and ss, and at tt no data edge up to 2.7 ns earlier than the Liberty's setup lands them within the Liberty's pulse width and hold. With GATE held high, Q crosses 50 % 1387 ps after D's driver input at tt, where static timing sums 885 ps from the Liberty. The access devices tie D to the storage nodes, so while GATE is high the driver fights a node's pull-down and the load on Q. The latch's D capacitance, charge over swing at the least load as signoff measures it, leaves that out, and the constraints are measured with ideal ramps that do not sag. In trials during development with the Liberty's max_capacitance lowered, a smaller load did not cure it. At 2.3 fF on Q both writes were still lost, and at 5 fF with three times the Liberty's pulse width the data had to come 226 ps before the Liberty's setup of 244 ps.
     - serious
     - Open. The Liberty keeps signoff's definition (T3), so the fix is in the cell: D and D_N each through an inverter inside the cell sized to the access path, or Q and Q_N buffered from the storage nodes. Either changes the Source cells section of the architecture, the layout and the hardening table, and wants a review of its own.
     - signoff spec dice_write (2 writes lost at tt and ss) and dice_write_delay (ratio 1.57 at tt and 1.64 at ss, bound 0.85 to 1.15). Pending rows uxret_hv:spec:dice_write, uxret_hv:spec:dice_write_delay and uxret:review:write_at_liberty_limits.
   * - W2
     - Before a GATE arc, D moved 0.1 ns after GATE fell and GATE rose 0.2 ns later. The move couples into the storage nodes through the access devices, and Q_N had not recovered from its dip when GATE rose, so its fall came 10 ps (5.3 %) earlier at ss than in signoff's own run of that point. At light loads the dip also crossed 80 % of the supply, and the slew measure took it for the edge.
     - moderate
     - GATE rises 1 ns after D moves, and each output edge is measured only after its trigger edge starts.
     - signoff arcs on the GATE to Q and Q_N tables at both corners of both libraries.
   * - W3
     - Each setup grows with GATE's slew, because an access device weakens as soon as GATE starts to fall. For uxret_hv at tt, with D at 10 ps and 0.5 fF, the write of 1 needs 139, 203 and 1220 ps at GATE slews of 10 ps, 122 ps and 1.5 ns. The kit's dlxtp_1 buffers its enable, and its setup falls as the enable slows.
     - moderate
     - None in the Liberty, which states it. A block must keep GATE's slew short, and a buffered enable would come with the cell change of W1.
     - The setup tables of both libraries (Characterisation, The DICE latch).

Found while simulating the test block
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W4
     - A tmr_reg8 master took D from d, whose storage node then held d, so one bit driven by inv_1 captured 16 of 32 wrong.
     - serious
     - D and D_N each from an inv_1 of its own.
     - signoff spec register_capture.

Found while building the strike bench
-------------------------------------

These cases came up when the plain latch was drawn and signoff/compare.toml and the strike bench were first run. X1 and X2 are limits of signoff's analog kind and stand as tool rows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - signoff/compare.toml is of the analog kind, which its locked limits set, and that kind has no abutment check. The plain latch and the twins are row cells whose abutment the architecture asks to be judged.
     - moderate
     - ``make check-rows`` puts the plain latch beside uxret_hv__tap_1 and beside itself, mirrored on either side, in Magic's full DRC, with retarget/row.tcl taking a cell mirrored left to right. It does not flip a row across a rail or run the KLayout deck.
     - make check-rows in CI, and tcltest magic-row-mirrored, magic-row-orientation and magic-row-missing. Pending row uxret:compare:abutment.
   * - X2
     - The analog kind fails lvs on uxret_hv__tap_1, whose schematic holds no device, where the cells kind passes it with 0 devices and 2 ports. drc needs the tap among the configuration's cells to place the plain latch between taps.
     - minor
     - The tap stays in signoff/compare.toml. Its lvs in signoff/uxret_hv.toml, on the same GDS and schematic in the same run, stands in.
     - Pending row compare:lvs:uxret_hv__tap_1.
   * - X3
     - The architecture states the plain latch's critical charge as 40 to 80 fC at tt, from a schematic with 1.5 um PMOS. With the DICE latch's 0.42 um pull-ups, which cells/dicelatch_1/sizing.rst chose for the write margin, it is 21.57 fC on the layout and 16.59 fC on the schematic, the stored 1 lowered against the PMOS.
     - minor
     - None needed. The stated 150 fC still flips the plain latch with seven times its critical charge, and the DICE latch holds it on every node.
     - signoff spec plain_latch_flips and plain_latch_qcrit in signoff/compare.toml, and dice_single_node in signoff/uxret_hv.toml.
