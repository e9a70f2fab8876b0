Retargeter
==========

The retargeter takes a hand-placed cell of the 2.72 um unithd row to the 4.07 um thick-oxide row. It runs as ``retarget/retarget.tcl`` inside ``magic -dnull -noconsole`` with the sky130A technology, reads the source .mag and the rule table rules/target.tcl, and writes build/hv/mag/uxret_hv__CELL.mag. The placement itself is plain Tcl (retarget/layout.tcl and retarget/graph.tcl), so its tests run in tclsh. Magic paints the result, checks it and saves it. The schematic is converted by its own script, retarget/schematic.tcl, which shares the rule table and no code with the layout path, so that LVS compares two independent results.

Placement
---------

Every rectangle of the source keeps its identity. Each has a bottom and a top edge variable in y and a left and a right one in x. Both axes are solved on one kind of constraint graph: edges that must coincide share a variable, and every other rule is an arc that holds one edge at least a distance above another. Positions are the longest path from the bounds, found by relaxing the variables in source order. The pass limit is one more than the number of arcs that point against source order, and a change in the pass after it is a positive cycle, which the retargeter reports with the arcs of the cycle as an infeasible cell. A cell is never written from an unfinished solve.

Rectangles that touch in the source and belong to one region (diffusion, poly, li1 or metal1, with each contact in the regions it joins) keep their order, and edges that meet stay together. Different shapes of a region and the rule table's pairs keep their spacing. Contacts keep their size, a gate takes the L of the table and W from the source W times the polarity's factor (down to the grid, at least 0.42 um), and other shapes keep the smaller of their source width and the layer's least width. A li1 or metal1 shape of one rectangle also keeps the width that its least area needs. A contact drawn over one larger li1, poly or met1 rectangle keeps, on each side where the rectangle runs past it in the source, that overhang up to 0.08 um for li1 and poly (li.5, licon.8a) and 0.06 um for met1 (met1.5). Magic saves such a shape as strips round the contact, whose own widths hold it, so this serves cells written by hand. Labels may slide within the shapes they lie on. In x that means the shapes a label overlaps at its placed y, because a pin moved onto a track in y may have left some of the shapes it lay on in the source.

A region of several rectangles can be narrower where it steps than any of its rectangles, across the two inner corners of the step, which is how Magic measures a width. Every pair of inner corners that face each other across a region in the source is a step. The step keeps the region's least width across its corners, or its source width where that is smaller. Where the step is taller than it is wide and at least the least width across, the vertical pass holds its height at the least width, so no cut through it can be narrower, whatever the horizontal pass does. Otherwise the vertical pass holds the source height, and the horizontal pass holds the step's width at what the placed height leaves of the least width. Both passes then keep every cut through the region at the layer's least width or its source width, whether the region is one rectangle or several.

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

Hardening
---------

A hardened cell's table lies beside its source as uxret_hd__CELL.hardening.tcl and is read with it, for a cell of the library and for a user's cell given to ``make retarget SRC=``. The table is evaluated as Tcl in an interpreter that knows only ``pair``, so a reason after ``;#`` is a comment and any other command is an error at its line. A row names two nodes, a separation on the grid and, optionally, a diffusion type for each node.

The retargeter traces the nodes of the source through diffusion, contacts, li1 and met1, and not across a gate, so that a device does not join its source to its drain. A node is found from its label. For each row, every source or drain rectangle of the first node and every one of the second, of the row's types, are held apart in x once the vertical pass has placed them. Where their y gap on the target row is below the separation, the arc is the square root of the separation squared less the y gap squared, rounded up to the grid, in their source order. A pair that overlaps in x with too small a y gap cannot be parted in x, so the cell is refused because the row does not fit the row height.

The horizontal pass is solved with each row left out in turn, with each row kept alone, and with no row, before the cell is placed with the whole table. A row binds the width if the cell is narrower without it, or wider with it alone than with no table. The second test is needed where two rows hold the same shapes apart, because then leaving out either one changes nothing. The log gives, for each row, the least distance between its nodes on the placed cell, the slack against the separation, whether it binds and both site counts, and then the width without the table. A row below its separation counts as an error of the cell.

Pin access
----------

The router lands on a li1 pin with an mcon and a met1 pad of 0.29 by 0.23 um in either turn (met1.4, met1.5). Once the cell is placed, a li1 pin with no met1 of its own and no crossing where that pad keeps met1.2 from the met1 of other nodes gets li1 added to reach one. The retargeter tries every crossing of a vertical track and a met1 track that one of the pin's li1 shapes can reach by running on in y, with a jog of up to one pitch in x where the shape lies off the tracks. It keeps the crossing that adds the least li1, where the mcon keeps mcon.2 from every other mcon and the added li1 keeps li.3 from the li1 of other nodes. The log names each pin that was given li1, its crossing and the length added. A pin with no such crossing counts as an error of the cell.

In the run of commit ecd9576 three pins needed it, and no other did.

.. list-table::
   :header-rows: 1

   * - pin
     - crossing (um)
     - li1 added (um)
     - what covered its own crossings
   * - dicelatch_1 D
     - 4.56, 0.555
     - 0.470
     - the D_N strap
   * - dicelatch_1 Q
     - 4.56, 3.145
     - 0.085
     - the Q_N strap
   * - maj3_1 C
     - 2.16, 0.555
     - 0.555
     - the B strap, with the A strap above it

``make check-pins`` reads the target LEF and counts, for each signal pin, the crossings it covers and those where the pad clears the met1 of the macro's other pins and obstructions. A met1 pin also counts the vertical tracks where a via from met2 lands on its metal1 with its pad clear. Each signal pin needs at least one of either.

Output and checks
-----------------

The cell gets the template from the rule table: the n-well band with its 0.18 um side overhang, the pwell, the met1 rails with li1 and contacts on the vertical tracks, the MASKHINTS_HVI property past every edge, full-width PSDM, NSDM, HVNTM and NPC hint bands, the port labels of the source, its LEF class, SITE uxret_hv and LEF symmetry X Y.

The implant bands run the full width of every cell, so the bands of abutted cells merge, and a band at a row edge meets the same band of the flipped row.

.. list-table::
   :header-rows: 1

   * - band
     - from (um)
     - to (um)
     - covers
   * - PSDM
     - 0
     - 0.735
     - the p tap
   * - NSDM
     - 0.735
     - 2.185
     - the N devices and the poly contact window (1.74 to 2.075 um)
   * - PSDM
     - 2.185
     - 3.395
     - the P devices
   * - NSDM
     - 3.395
     - 4.07
     - the n tap

The NSDM to PSDM boundary lies 0.125 um (psdm.5a) below the P device band and not at the n-well edge (1.98 um). At the n-well edge PSDM would overlap every poly contact of the library, each of which lies at 1.82 to 1.99 um, by 0.01 um, against licon.9, which asks 0.11 um between a poly contact and PSDM with no overlap. At 2.185 um the boundary lies exactly 0.11 um above the window, and the rule table does not load if either gap is 0.005 um short. Neither deck that signoff runs codes licon.9, so ``make check-uncoded`` measures it with checks/uncoded.py on the GDS of every cell of both rows and of the routed block. The check prints each poly contact that overlaps, touches or lies closer than 0.11 um to PSDM, with its place, and the closest distance of the cell. It fails on any such contact, on a GDS that cannot be read, and on a GDS that has gates but no poly contact or no PSDM.

No diffusion lies near the boundary. The closest diffusions of opposite implant, the P devices and the n tap, stay 0.25 um apart against the 0.13 um of n/psdm.7. The strip of NSDM over the n-well between 1.98 and 2.185 um holds no diffusion, so n/psdm.8 is met, and the middle bands of a one-site cell cover 0.696 um2 of NSDM and 0.581 um2 of PSDM against the 0.265 um2 of n/psdm.10a and n/psdm.10b. The HVNTM band does not move.

The figures below come from .ci/run on a clean clone of commit 770db13, and those of tmr_reg8 from the same on commit 259f236. Every poly contact of the target row lies at 1.82 to 1.99 um, 0.195 um below PSDM, because no contact lies at the top of its window. The 578 contacts of the routed block are those of its 48 dicelatch_1 (8 each), 144 inv_1 (1), 8 maj3_1 (6) and one conb_1 (2).

.. list-table::
   :header-rows: 1

   * - GDS
     - poly contacts
     - closest to PSDM (um)
     - violations
   * - uxret_hv__inv_1
     - 1
     - 0.195
     - 0
   * - uxret_hv__conb_1
     - 2
     - 0.195
     - 0
   * - uxret_hv__maj3_1
     - 6
     - 0.195
     - 0
   * - uxret_hv__dicelatch_1
     - 8
     - 0.195
     - 0
   * - uxret_hv__tap_1, uxret_hv__fill_1
     - 0
     - no gate and no contact
     - 0
   * - tmr_reg8
     - 578
     - 0.195
     - 0
   * - uxret_hd cells
     - 1, 2, 6 and 8
     - 0.110
     - 0

With the boundary at the n-well edge the same check found every poly contact of inv_1, conb_1, maj3_1 and dicelatch_1 overlapping PSDM, as finding K4 of the design review states. The fault psdm_at_nwell puts the boundary there and is caught on inv_1.

Magic's default style, drc(fast), then checks the cell alone, and the retargeter prints each error with its place. The full style adds the well-tap and latch-up rules, which a cell without taps meets only in a row, so ``make check-rows`` places every target cell between two uxret_hv__tap_1 and checks that row in drc(full). Every label must lie on shapes of the node it lay on in the source and on no other, or the cell has an error. The retargeter saves the cell whatever the checks find, because a fault build must reach signoff's check. The error count goes into build/hv/mag/uxret_hv__CELL.drc. ``make retarget`` then removes each cell whose count is not zero, with its views, and fails once every cell is judged.

Limits
------

The retargeter takes cells drawn as the library's own cells are drawn, with one row of poly contacts, devices whose scaled W fits their bands, and room between the shapes that have fixed places on the target row. A source is refused with a message that names the file once, then the shape by its layer as drawn in the source and its place in the source, then the limit.

.. list-table::
   :header-rows: 1

   * - the source holds
     - refused because
   * - poly contacts spread over more than the poly contact window in y
     - all of them must fit the window. The message gives the source window of that height which holds the most contacts, and every contact outside it.
   * - a device whose scaled W leaves its band
     - a gate must lie inside its device band
   * - shapes between two fixed places that need more room than the two places leave
     - a gate, diffusion contact or pin is pushed from its fixed place, and the message names the chain of shapes that pushes it
   * - a pin that no met1 track can reach
     - a pin must sit on a track
   * - more tap contacts stacked in one column than the tap band holds
     - the tap band has one height
   * - a layer outside the layer map, or a port on a layer other than li1 and metal1
     - the cell has no target for it
   * - a subcell that Magic cannot read
     - Magic would flatten it as empty
   * - a missing or cut-off file, or a line that the reader cannot read
     - the message gives its line
   * - an infeasible graph
     - the message gives the arcs of the positive cycle

A hardening table is refused at its line for a garbled row, and the cell for a node with no label, for a row whose two nodes are one node, for a node with no diffusion of the stated type and for a row that does not fit the row height. The schematic converter's refusals are listed under Schematic forms, among them a model outside its model map.

Most cells drawn in the kit's own style are refused for the first or third reason, because the kit places poly contacts at several heights and packs shapes closely between devices and pins. The second form of the retargeter, which places poly contacts by spacing and pins by hints, is meant for them and is not built yet.

A run of ``make retarget SRC=`` converts the schematic first, so that a bad netlist fails before placement. Whichever step fails, the schematic, the placement, Magic's DRC count or a view, the run leaves no file of the cell in build/hv but its logs, and the message names the log of the step that failed. Files of an earlier run under the same name are removed before the run starts. The library's own cells follow the same rule, but a cell with DRC errors is removed only by ``make retarget``, so that ``make views`` in a fault build keeps it for signoff's check.

Results
-------

The figures below come from .ci/run on a clean clone of commit 40f6f22, where ``make retarget`` and ``make check-rows`` wrote them into build/hv/log. The time is the wall time of one Magic run, against a budget of 60 s and a goal of 10 s. The kit's site counts are the SIZE of the nearest cell in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef.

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
     - 1.21
     - 0
     - 0
   * - conb_1
     - 3
     - 5
     - conb_1
     - 3
     - 1.62
     - 0
     - 0
   * - tap_1
     - 1
     - 1
     - tapvpwrvgnd_1
     - 1
     - 1.00
     - 0
     - 0
   * - fill_1
     - 1
     - 1
     - fill_1
     - 1
     - 1.02
     - 0
     - 0
   * - maj3_1
     - 9
     - 13
     - maj3_1
     - 8
     - 3.33
     - 0
     - 0
   * - dicelatch_1
     - 15
     - 20
     - dlxtp_1
     - 12
     - 3.82
     - 0
     - 0

conb_1 keeps both gates and all three contact columns in one diffusion. With 0.5 um gates that row is 2.15 um from keep-out to keep-out (0.15 + 0.06 + 0.17 + 0.055 + 0.5 + 0.055 + 0.17 + 0.055 + 0.5 + 0.055 + 0.17 + 0.06 + 0.15 um), which takes 5 sites. maj3_1 grows from 9 to 13 sites mostly with its gates, since six gates of 0.5 um take 2.1 um more than the source's 0.15 um ones. dicelatch_1 is a 12-transistor DICE latch, so it has no kit counterpart of its own. The kit's plain latch dlxtp_1 is given for scale.

Cost of hardening
-----------------

The same run retargeted dicelatch_1 with its hardening table, and each row's figures below are from its log. The retargeter also solved the cell without the table, and the tcltest magic-dicelatch_1 of that run retargeted a copy of the source with no table beside it, which came to the same width.

.. list-table::
   :header-rows: 1

   * - dicelatch_1
     - sites (0.48 um)
   * - with its hardening table
     - 20
   * - without it
     - 19

.. list-table::
   :header-rows: 1

   * - row
     - least distance (um)
     - slack (um)
     - binds the width
   * - X1 X3 2.0 p p
     - 2.000
     - 0.000
     - yes
   * - X1 X3 2.0 n n
     - 2.000
     - 0.000
     - yes
   * - X2 X4 2.0 p p
     - 6.250
     - 4.250
     - no
   * - X2 X4 2.0 n n
     - 6.290
     - 4.290
     - no
   * - X1 X2 2.0 p n
     - 4.535
     - 2.535
     - no
   * - X2 X3 2.0 p n
     - 3.969
     - 1.969
     - no
   * - X3 X4 2.0 p n
     - 4.163
     - 2.163
     - no
   * - X4 X1 2.0 p n
     - 4.693
     - 2.693
     - no

The same-state pair X1 X3 costs the site. Either of its rows alone widens the cell to 20 sites, and each holds the pair apart where the other is left out. Without the table the compaction puts the p diffusions of X1 and X3 0.300 um apart and their n diffusions 1.895 um apart, as the separation check measured them in the ignore_separation fault build of signoff's run. The other six rows are met by the devices that lie between their nodes. The separation check measured the target cell of the run at the same distances, to within 0.001 um of rounding.

Planted faults
--------------

Two faults of the retargeter are planted by signoff's faults check in every whole run of signoff/uxret_hv.toml. Each is a patch under tests/faults/ whose build rebuilds one cell's views, and each was caught in the run of commit 40f6f22.

.. list-table::
   :header-rows: 1

   * - fault
     - what the patch does
     - build
     - caught by
   * - ignore_separation
     - drops the arcs of every hardening row
     - make views CELL=dicelatch_1
     - make check-separation, which fails on the X1 X3 rows of the target cell
   * - thin_device
     - keeps each nfet at its source L and W as the 1.8 V nmos type, and skips the n device band check that the source W would fail
     - make views CELL=inv_1
     - lvs, on the size of the inv_1 nfet

Source forms
------------

The reader takes a cell as Magic writes it. Shapes are ``rect`` lines under a layer. The length unit is 0.01 um times N / D of the ``magscale N D`` line, or 0.01 um where the line is absent, and every length is read in the 0.005 um unit of the target row. A length off that grid is refused at its line.

.. list-table::
   :header-rows: 1

   * - line
     - read as
   * - ``rlabel LAYER [s] X1 Y1 X2 Y2 POSITION TEXT``
     - a label, sticky or not
   * - ``flabel LAYER [s] X1 Y1 X2 Y2 POSITION FONT SIZE ROTATION DX DY TEXT``
     - a label with a font, whose font, size, rotation and offset are dropped
   * - ``port INDEX SIDES [USE DIRECTION [SHAPE]]``
     - the port of the label before it, with use and direction default where none are given, and the shape, such as abutment, kept on the target port
   * - ``use CELL ...`` with its transform and box
     - a subcell, which Magic flattens before the cell is placed

Each label goes to the target cell by its layer and port.

.. list-table::
   :header-rows: 1

   * - label
     - on the target cell
   * - a port of use signal or default on li1 or metal1
     - a pin, placed on its shape and on a track
   * - a port of use power or ground, or any label on nwell or pwell
     - a supply label at its place on the template, once for each name
   * - no port, on li1 or metal1
     - a label on its shape, which names a node for the hardening table
   * - no port, on any other layer, such as the comment label with the cell's name
     - dropped, and named in the log
   * - a port on any other layer
     - refused, because a pin must be on li1 or metal1

A cell with subcells is loaded by Magic with the source's folder in its search path, flattened with Magic's ``flatten`` and saved as OUT/flat/CELL_flat.mag, build/hv/flat under make. The reader takes the shapes and labels of that file with the outline and properties of the source, and the log names the subcells. A line that the reader cannot read is refused with its file and line, among them a garbled ``flabel``, a ``port`` line with no label before it, a triangle and a second port for one label.

The tcltest case magic-forms runs tests/cases/retarget/magic_forms.tcl, which paints the shapes of the library's inv_1 through Magic twice and lets Magic save them. One copy has font labels, sticky labels, port shapes on the rails, ports on the wells, a sticky comment label and its input pad in a subcell. The other is flat with plain ``rlabel`` lines. Both retarget to the same cell with 0 Magic DRC errors, and the comment label is dropped and named in the log.

Schematic forms
---------------

``tclsh retarget/schematic.tcl SOURCE.spice OUT.spice`` writes the target schematic of one cell. Each MOS device of the source becomes an X device of the thick-oxide model of its polarity, with W scaled by the polarity's width_factor down to the grid and at least gate.width, and L at least gate.length. The converter reads the library's own schematics, which hold X devices with full model names, and netlists in the form of the kit's CDL, which hold M devices, bare model names, continuation lines and the parameters of the source layout.

An M device is written as an X device named X followed by the name of the M device. The source models are nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt and pfet_01v8_lvt, each bare or with the sky130_fd_pr__ prefix. A continuation line joins the card before it, and comment lines, ``*.PININFO`` among them, pass through unchanged. Keywords, model names and parameter keys are read in any case.

The parameters of a device are treated as follows. The layout parameters are dropped so that LVS compares W, L and multiplicity alone, and m is kept because LVS counts it.

.. list-table::
   :header-rows: 1

   * - parameter
     - output
   * - w, l
     - converted as above
   * - m
     - kept, and must be a positive whole number
   * - mult
     - dropped if 1, and any other value is refused
   * - sa, sb, sd, area, perim, topography, ad, as, pd, ps, nrd, nrs
     - dropped
   * - any other
     - refused

W and L are read from their decimal text as whole nanometres, so 650n is exactly 650 nm. The unit letters are read in any case.

.. list-table::
   :header-rows: 1

   * - form
     - examples
     - read as
   * - plain number, in um
     - 0.65
     - 650 nm
   * - u or um
     - 0.65u, 0.65um
     - 650 nm
   * - n or nm
     - 650n, 650nm
     - 650 nm

A plain number longer than the height of the source row, which the rule table's loader reads from the kit's LEF, is refused as a length in nm that has lost its unit. So 650 is refused, 2.72 is read as 2.72 um, and 2.725 is refused. Exponent forms such as 6.5e-7, other units and lengths that are not on 1 nm are refused.

The output file must be named uxret_hv__NAME.spice, and its subcircuit is named uxret_hv__NAME. This is the name that ``make retarget SRC=path/to/uxret_hd__NAME.mag`` gives the cell. A source named without the prefix, path/to/foo.mag, gives uxret_hv__foo, and its schematic path/to/foo.spice is written to build/hv/spice/uxret_hv__foo.spice. A .subckt named uxret_hd__NAME must name the same cell. A .subckt of any other name, such as a kit-style name or a user's own, is renamed. Where the source's .ends repeats the subcircuit's name, the output's repeats the target name.

A refused source gives a message with the file and the first line of the card, exit status 1 and no output. The source is refused for a model outside the list, a refused parameter or length, two output devices whose names differ at most in case, a .subckt of the source row named after another cell, and a line that is not a .subckt, an .ends, an M or X device, a comment or a continuation. An output file not named after a cell is refused with exit status 2 and left as it was.
