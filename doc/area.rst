Area report
===========

The area report sums the area of a design's cells as width times height of each instance's LEF macro. It runs inside OpenROAD as ``report/area.tcl`` and reads every input with OpenROAD's own readers (``read_lef``, ``read_def``, ``read_db``, ``read_liberty``, ``read_verilog`` and ``link_design``). Widths and heights are taken in database units, so the sum is an exact integer until it is printed in um2 to four decimals.

Well taps (CLASS CORE WELLTAP) are part of the sum and are counted. Fill cells (CLASS CORE SPACER) are counted and left out of the sum, as OpenROAD's design area leaves them out, because in a block at 20 % utilization the fill covers most of the core. Unplaced instances are summed and counted too, since a floorplan holds its logic unplaced and the flow's design area includes it.

Running the report
------------------

OpenROAD passes no arguments to a script, so the inputs are environment variables:

.. code-block:: sh

   AREA_LEF="tech.lef cells.lef" AREA_DEF=block.def AREA_FLOW=267.756789 \
       openroad -exit -no_init -no_splash report/area.tcl

Exactly one of AREA_DEF, AREA_ODB and AREA_VERILOG is given.

.. list-table::
   :header-rows: 1

   * - variable
     - contents
   * - AREA_LEF
     - LEF files separated by spaces, the technology LEF first. Needed with AREA_DEF and AREA_VERILOG, and refused with AREA_ODB.
   * - AREA_DEF
     - a placed DEF, read after the LEF
   * - AREA_ODB
     - an OpenROAD database, which holds its own LEF
   * - AREA_VERILOG, AREA_TOP
     - a structural netlist and its top module, for designs with no placement
   * - AREA_LIBERTY
     - one Liberty file. Needed with AREA_VERILOG and optional otherwise. Each master's Liberty area is printed beside its LEF area.
   * - AREA_CELLS
     - optional macro names whose unit area is printed, from the LEF and from the Liberty
   * - AREA_FLOW
     - optional, the flow's own cell area in um2. The report fails unless its sum is within 0.0001 um2 of it.
   * - AREA_LESSON
     - optional NAME FIGURE pairs, compared with the design's figures

A placed design prints its instance count, tap count, spacers left out, unplaced instances, the core (the bounding box of its rows), the utilization (cell area over core area) and the cell area. A netlist prints the counts and the cell area from the LEF and from the Liberty. Both print a table with each master's count, LEF size, unit area and total.

A master that the Liberty lacks, such as sky130_fd_sc_hd__tapvpwrvgnd_1 in the kit's tt Liberty, is named in a sentence, and its LEF area stands in the Liberty sum, marked (LEF). OpenSTA holds a Liberty area as a 32-bit float, so 20.0192 reads back as 20.019199, and each Liberty area is rounded to 0.0001 um2 before it is summed.

The names that AREA_LESSON takes are cell_area, instances, taps, spacers, core_width and core_height, and any macro name, whose unit area is then compared. cell_area is compared with both the LEF and the Liberty sum of a netlist. Each figure is printed with the design's value beside the lesson's, as agrees or differs, and a last line counts the figures that differ. A difference does not fail the report.

Failures
--------

The report exits with status 1 and a line that starts with ``report/area.tcl:`` when a variable is missing or malformed, a file cannot be read, a reader stops, the design has no instances other than spacers, a placed design has no rows, or the sum and AREA_FLOW are more than 0.0001 um2 apart. A reader's failure repeats the reader's own warnings and errors, which name the file with the cell or the line.

Given a DEF component whose master no LEF holds, ``read_def`` in this OpenROAD prints ODB-0092 with the cell and the instance, keeps the other components, and stops with ODB-0421. The report fails on that error. It also fails on any warning that ``read_def`` or ``read_db`` prints, in case a reader drops a component with a warning alone. A netlist cell with no LEF macro stops ``link_design`` with ORD-2013.

The flow's figure
-----------------

``rsz::design_area`` returns the design area in m2 as a Tcl double, with the same rule as the report: spacers left out, taps and unplaced instances in. Its value has the precision of a 32-bit float, though. ``report_design_area`` prints it rounded to whole um2, and the metrics of OpenROAD-flow-scripts give two decimals. A flow hands the report its figure with

.. code-block:: tcl

   format %.6f [expr {[rsz::design_area] * 1e12}]

The error of that figure grows with the design, as these runs on trial DEFs show. The trial DEFs are not kept in the project.

.. list-table::
   :header-rows: 1

   * - design
     - exact sum (um2)
     - rsz::design_area (um2)
     - error (um2)
   * - flop-plus-mux floorplan below
     - 267.7568
     - 267.756789
     - 0.000011
   * - 100 sky130_fd_sc_hd__edfxtp_1
     - 3002.8800
     - 3002.879945
     - 0.000055
   * - 48 uxret_hv__dicelatch_1, 8 maj3_1, 56 inv_1, 40 tap_1 and one conb_1
     - 2494.7472
     - 2494.747298
     - 0.000098
   * - 1000 sky130_fd_sc_hd__edfxtp_1
     - 30028.8000
     - 30028.800779
     - 0.000779

A design of a few thousand um2 therefore comes close to the 0.0001 um2 bound through the flow's rounding alone.

Kit figures
-----------

``make area`` recomputes the figures of the lesson "Standard cells: the library's building blocks" from the kit's LEF (techlef/sky130_fd_sc_hd__nom.tlef and lef/sky130_fd_sc_hd.lef) and its Liberty (lib/sky130_fd_sc_hd__tt_025C_1v80.lib). The lesson's figures are kept once, in report/lesson.tcl. Version A of the lesson's register has eight sky130_fd_sc_hd__edfxtp_1 and is the lesson's own netlist, in tests/fixtures/. Version B has eight dfxtp_1 and eight mux2_1, each mux passing d[i] while en is high and q[i] otherwise, and is written from the lesson's description in tests/cases/area/reg8_flop_mux.v.

Both registers are then floorplanned by OpenROAD-flow-scripts ($FLOW_HOME, default /opt/orfs/flow) on its sky130hd platform at 20 % utilization, with the lesson's clock of 2.0 ns. The configurations are in flow/kit/. Synthesis is skipped by SYNTH_NETLIST_FILES, only the floorplan stage runs, tapcell included, and everything the flow writes stays under build/kit/. The report then reads each floorplan's database with the flow's own figure as AREA_FLOW. The netlist figures print both values wherever the kit differs from the lesson and pass. A floorplan fails the target unless every figure agrees.

The lesson gives the figures of version B's floorplan. For version A it states only that the floorplan has the same 14 taps, so version A's floorplan figures are derived in report/lesson.tcl as 240.2304 um2 plus 14 taps of 1.2512 um2, and 8 plus 14 instances.

Results
-------

The figures below come from ``make area`` on a clean clone of commit 009656f. Every figure agreed with the lesson, and the installed kit gave the lesson's values in both its LEF and its Liberty.

.. list-table::
   :header-rows: 1

   * - figure
     - kit LEF
     - kit Liberty
     - lesson
   * - sky130_fd_sc_hd__edfxtp_1 (um2)
     - 30.0288
     - 30.0288
     - 30.0288
   * - sky130_fd_sc_hd__dfxtp_1 (um2)
     - 20.0192
     - 20.0192
     - 20.0192
   * - sky130_fd_sc_hd__mux2_1 (um2)
     - 11.2608
     - 11.2608
     - 11.2608
   * - sky130_fd_sc_hd__tapvpwrvgnd_1 (um2)
     - 1.2512
     - not in the Liberty
     - 1.2512
   * - version A, eight edfxtp_1 (um2)
     - 240.2304
     - 240.2304
     - 240.2304
   * - version B, eight dfxtp_1 and eight mux2_1 (um2)
     - 250.2400
     - 250.2400
     - 250.2400

.. list-table::
   :header-rows: 1

   * - floorplan
     - instances
     - taps
     - core (um)
     - utilization
     - cell area (um2)
     - flow's figure (um2)
     - lesson
     - wall time
   * - version A
     - 22
     - 14
     - 34.04 x 32.64
     - 23.20 %
     - 257.7472
     - 257.747212
     - 14 taps, 257.7472 um2 derived
     - 13.2 s
   * - version B
     - 30
     - 14
     - 34.96 x 32.64
     - 23.46 %
     - 267.7568
     - 267.756789
     - 30 instances, 14 taps, core 34.96 x 32.64 um, 267.7568 um2
     - 13.6 s

The wall time is that of the flow's floorplan stage alone. The die of version B is 37.37 um square, where the lesson gives 45.37 um. This flow's default core margin is 1 um, and the die is not among the figures compared.

On tmr_reg8 the report sums 3174.6000 um2 from the DEF, against OpenROAD's 3174.599916 um2, as doc/block.rst gives for the run of commit 259f236. The two are 0.000084 um2 apart, within the bound, where a 32-bit float of this size takes steps of 0.000222 um2.
