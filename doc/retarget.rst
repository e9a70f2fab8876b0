Retargeter
==========

The retargeter takes a hand-placed cell of the 2.72 um unithd row to the 4.07 um thick-oxide row. It runs as ``retarget/retarget.tcl`` inside ``magic -dnull -noconsole`` with the sky130A technology, reads the flat source .mag and the rule table rules/target.tcl, and writes build/hv/mag/uxret_hv__CELL.mag. The placement itself is plain Tcl (retarget/layout.tcl and retarget/graph.tcl), so its tests run in tclsh. Magic paints the result, checks it and saves it. The schematic is converted by its own script, retarget/schematic.tcl, which shares the rule table and no code with the layout path, so that LVS compares two independent results.

Placement
---------

Every rectangle of the source keeps its identity. Each has a bottom and a top edge variable in y and a left and a right one in x. Both axes are solved on one kind of constraint graph: edges that must coincide share a variable, and every other rule is an arc that holds one edge at least a distance above another. Positions are the longest path from the bounds, found by relaxing the variables in source order. The pass limit is one more than the number of arcs that point against source order, and a change in the pass after it is a positive cycle, which the retargeter reports with the arcs of the cycle as an infeasible cell. A cell is never written from an unfinished solve.

Rectangles that touch in the source and belong to one region (diffusion, poly, li1 or metal1, with each contact in the regions it joins) keep their order, and edges that meet stay together. Different shapes of a region and the rule table's pairs keep their spacing. Contacts keep their size, a gate takes the L of the table and W from the source W times the polarity's factor (down to the grid, at least 0.42 um), and other shapes keep the smaller of their source width and the layer's least width. A li1 or metal1 shape of one rectangle also keeps the width that its least area needs. Labels may slide within the shapes they lie on.

The vertical pass comes first. The source row is cut at the features of the cell, each of which has a fixed place on the target row.

.. list-table::
   :header-rows: 1

   * - feature of the source
     - place on the target row
   * - n devices
     - from band.ndevice.bottom, scaled by width_factor.n
   * - p devices
     - up to band.pdevice.top, scaled by width_factor.p
   * - p taps, n taps
     - band.ptap and band.ntap
   * - poly contacts
     - centred in the window polycont.low to polycont.high
   * - rails
     - the row edges

Inside a feature a y scales with it. In a gap that grows, the lower half moves with the feature below and the upper half with the one above, and a shape with one edge in a feature keeps its source height from that edge, so end caps and pads stay with their devices. Gates are fixed on their bands, diffusion contacts are laid out again across the new W (licon.5c in y where the column fits it and in x otherwise), and each pin is fixed on the met1 track nearest its mapped place. These fixed edges are anchors. Every other edge goes to its mapped place, or as far below it as the anchors above need, and then the constraints push up what is too close. A cell whose anchors are pushed, whose device leaves its band or whose poly contact leaves its window is refused.

The horizontal pass compacts to the left. Each layer keeps its keep-out from both side edges. A pair whose y gap is below its rule gets the x distance that makes the corners legal, the square root of the rule squared less the y gap squared, rounded up to the grid. A pin's left edge moves up to the next position where the pin covers a vertical track, a bound that only grows with the edge, so the relaxation still ends at the least solution. The width is rounded up to whole 0.48 um sites. Every pair is then measured again in both axes, and a pair too close counts as an error of the cell.

Output and checks
-----------------

The cell gets the template from the rule table: the n-well band with its 0.18 um side overhang, the pwell, the met1 rails with li1 and contacts on the vertical tracks, the MASKHINTS_HVI property past every edge, full-width PSDM, NSDM, HVNTM and NPC hint bands, the port labels of the source, its LEF class, SITE uxret_hv and LEF symmetry X Y.

Magic's default style, drc(fast), then checks the cell alone, and the retargeter prints each error with its place. The full style adds the well-tap and latch-up rules, which a cell without taps meets only in a row, so ``make check-rows`` places every target cell between two uxret_hv__tap_1 and checks that row in drc(full). The cell is saved whatever the check finds, because signoff judges it and a fault build must reach its check. The error count goes into build/hv/mag/uxret_hv__CELL.drc, and ``make retarget`` fails once every cell is done if any count is not zero.

A source is refused with a message naming the file, and no cell is written, for a missing or cut-off file, an unreadable line, a subcell, a layer outside the layer map, contacts that do not fit their device, a device outside its band, a pin with no track and an infeasible graph. A cell with a hardening table beside it is refused too, until the retargeter keeps hardening tables.

Results
-------

The figures below come from .ci/run on a clean clone of commit 63a00fd, where ``make retarget`` and ``make check-rows`` wrote them into build/hv/log. The time is the wall time of one Magic run, against a budget of 60 s and a goal of 10 s. The kit's site counts are the SIZE of the nearest cell in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef.

.. list-table::
   :header-rows: 1

   * - cell
     - source sites (0.46 um)
     - target sites (0.48 um)
     - nearest sky130_fd_sc_hd cell
     - its sites
     - retarget time (s)
     - Magic DRC errors alone, drc(fast)
     - Magic DRC errors between taps, drc(full)
   * - inv_1
     - 3
     - 3
     - inv_1
     - 3
     - 1.27
     - 0
     - 0
   * - conb_1
     - 3
     - 5
     - conb_1
     - 3
     - 2.19
     - 0
     - 0
   * - tap_1
     - 1
     - 1
     - tapvpwrvgnd_1
     - 1
     - 1.22
     - 0
     - 0
   * - fill_1
     - 1
     - 1
     - fill_1
     - 1
     - 1.10
     - 0
     - 0
   * - maj3_1
     - 9
     - 13
     - maj3_1
     - 8
     - 4.57
     - 0
     - 0

conb_1 keeps both gates and all three contact columns in one diffusion. With 0.5 um gates that row is 2.15 um from keep-out to keep-out (0.15 + 0.06 + 0.17 + 0.055 + 0.5 + 0.055 + 0.17 + 0.055 + 0.5 + 0.055 + 0.17 + 0.06 + 0.15 um), which takes 5 sites. maj3_1 grows from 9 to 13 sites mostly with its gates, since six gates of 0.5 um take 2.1 um more than the source's 0.15 um ones. uxret_hd__dicelatch_1 is not in the table, because it carries a hardening table, which the retargeter does not keep yet.
