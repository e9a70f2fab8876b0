Views
=====

Every cell's views are written by Magic in batch mode from its layout, by ``views/write.tcl``. The target library's views come from the retargeted cell in build/hv/mag, and the source library's from the .mag under cells/. Both libraries get the same three views.

.. list-table::
   :header-rows: 1

   * - view
     - file
     - written by
     - use
   * - GDS
     - build/LIBRARY/gds/CELL.gds
     - ``gds write``
     - DRC, LVS and abutment in signoff, the separation check
   * - LEF
     - build/LIBRARY/lef/CELL.lef
     - ``lef write``, with CLASS, SITE and SYMMETRY from the cell's properties
     - placement and routing, signoff's lef check, the pin check
   * - extracted netlist
     - build/LIBRARY/pex/CELL.spice
     - ``extract all`` and ``ext2spice`` with ``cthresh 0``, so every coupling and area capacitance is kept
     - simulation outside signoff
   * - SITE
     - build/hv/lef/site.lef, committed as views/site.lef
     - ``views/site.tcl`` from the rule table
     - the 4.07 um row
   * - library LEF
     - build/hv/lef/uxret_hv.lef, committed as lef/uxret_hv.lef
     - ``views/library.tcl``, the SITE and every target cell sorted by name
     - a user's place and route
   * - Verilog model
     - build/hv/verilog/CELL.v
     - ``views/verilog.tcl``, the source model under the target cell's name
     - the cell's function for the characteriser, and its part of the library's Verilog, which make lib writes with specify delays

Characterisation simulates the netlist that ``signoff extract`` writes, not the extracted netlist above, because that is the one signoff simulates again. The target library's SITE is uxret_hv, 0.48 by 4.07 um, class CORE with symmetry Y. Its cells carry symmetry X Y, tap_1 is class CORE WELLTAP and fill_1 is CORE SPACER.

``make views`` writes every view. ``make views CELL=NAME`` writes one source cell's views and, when the cell is on the target row, its target views too, retargeting it first if the retargeter or the rule table has changed. Fault builds use this form. The library LEF is written only by the whole build.

Before any view is written, every port of the schematic must have a port label in the layout, and the layout must hold the cell of the expected name. A cell of a user's own with no schematic takes its ports from its labels, and the log says so. An old view is deleted before the build, so a failed build leaves none behind.

Pins on tracks
--------------

Every signal pin of the target library must cover a crossing of a vertical track (x = 0.24 + 0.48 k um) and a met1 track (y = 0.185 + 0.37 j um) with a 0.17 um square centred on the crossing, so that the router can drop an mcon there. signoff's lef check compares the LEF with the layout and not with the tracks, so ``checks/pins.tcl`` reads the library LEF and lists the crossings of each signal pin. A crossing counts on li1 or on met1, where the pin's rectangles on that one layer together cover the square, and the macro's ORIGIN is applied. A li1 crossing is clear where the router's mcon pad, 0.29 by 0.23 um in either turn, keeps 0.14 um (met1.2) from the met1 of the macro's other pins, supply pins included, and of its obstructions. A met1 pin also counts the vertical tracks where a via from met2, with its pad of 0.32 by 0.26 um, lands in the middle of one of its rectangles clear of that met1. The check fails on a pin with neither a clear crossing nor such a column. Supply pins are not checked.

Magic's behaviour
-----------------

Three things in Magic 8.3.629 shaped ``views/write.tcl``:

- After ``gds write``, ``extract all`` on the same cell found no nfet in any target cell, and found every pfet. The extraction therefore runs first. The tcltest cases views-pex-* hold the devices of every extracted netlist equal to those of its schematic, which catches this.
- ``extract all`` writes the .ext file beside the .mag that the cell was read from, even with ``extract do local``, and ``extract path`` had no effect. The source .mag would have been joined by .ext files under cells/. The layout is therefore read from a copy in build/LIBRARY/ext/CELL, where the extraction files stay (tcltest views-no-ext-in-source).
- Loading a target cell prints "Mask-hint property number of values is not divisible by four. Truncated." seven times, although every MASKHINTS property reads back whole. The GDS of uxret_hv__inv_1, read with KLayout, holds every hinted band (HVI, NSDM, PSDM, HVNTM and NPC) at the rule table's heights, and signoff's drc and abutment pass on it.

Results
-------

The figures below come from .ci/run on a clean clone of commit f98c550, in ``signoff run signoff/uxret_hv.toml`` and ``make check-pins``, and those of maj3_1 and dicelatch_1 from the same run on commit ecd9576, which left the other cells' LEF unchanged. A pin's figure is the number of crossings it covers, and where fewer are clear of foreign met1, that number after a slash. The width is the SIZE of the cell's LEF, and the area is signoff's figure, which is that width times 4.07 um. The wiring capacitance is the sum of every capacitor in the project's extracted netlist, beside the same figure from signoff's own extraction of the cell's GDS.

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - sites
     - area (um2)
     - signal pins and their crossings
     - wiring capacitance, project (fF)
     - wiring capacitance, signoff (fF)
   * - uxret_hv__inv_1
     - 1.44
     - 3
     - 5.8608
     - A 1, Y 5
     - 1.9933
     - 1.9933
   * - uxret_hv__conb_1
     - 2.40
     - 5
     - 9.7680
     - HI 1, LO 1
     - 2.8935
     - 2.8935
   * - uxret_hv__maj3_1
     - 6.24
     - 13
     - 25.3968
     - A 2, B 1/0 and 6 columns for a via from met2, C 2/1, Y 4/3
     - 8.9802
     - 8.9802
   * - uxret_hv__dicelatch_1
     - 9.60
     - 20
     - 39.0720
     - D 3/1, D_N 19, GATE 22/18, Q 2/1, Q_N 20/17
     - 15.4379
     - 15.4379
   * - uxret_hv__tap_1
     - 0.48
     - 1
     - 1.9536
     - none
     - 0.3702
     - 0.3702
   * - uxret_hv__fill_1
     - 0.48
     - 1
     - 1.9536
     - none
     - 0.4926
     - 0.4926

In those runs drc, abutment, lvs, pex, lef, original, logic, rebuilt and lock pass on every cell, dicelatch_1 with D and D_N driven as a complementary pair. The uxret_hv run of f98c550 ends SIGNOFF OPEN, with routed, liberty, arcs and five spec rows open on signoff/pending, because the routed block, the Liberty and the strike and write benches were not built yet. In the run of ecd9576 the routed check passes on tmr_reg8 (doc/block.rst), and liberty, arcs and the spec rows stay open. The inv_1 input covers one crossing, (0.24, 2.035), which is the one a hand calculation from its LEF rectangle (0.085 to 0.490 um by 1.800 to 2.120 um) gives, and tcltest pins-inv_1 holds it.
