Test block
==========

tmr_reg8 is the routed block that signoff's routed check judges for the 4.07 um library. It is an 8-bit register held three times, with a uxret_hv__maj3_1 voter on each bit, placed and routed by OpenROAD on SITE uxret_hv at 20 % utilization. It uses every row cell of the library, so that the check sees each one as it is now drawn.

Netlist
-------

flow/tmr_reg8.v is structural Verilog, written by ``tclsh flow/netlist.tcl flow/tmr_reg8.v``. signoff's rebuilt check holds the committed file equal to the one that ``make block`` writes.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - clk
     - input
     - clock, rising edge
   * - d[7:0]
     - input
     - data, to all three copies of each bit
   * - q[7:0]
     - output
     - the vote of the three copies of each bit
   * - tie_high, tie_low
     - output
     - HI and LO of the one uxret_hv__conb_1

Until diceff_1 exists, each flip-flop is a master and a slave uxret_hv__dicelatch_1 with six uxret_hv__inv_1. One inverter gives the master its clock complement, so that the master is open while clk is low and the slave while it is high. Three take d to the master, one to D_N and two in series to D. The other two take the master's Q_N and Q to the slave's D and D_N. Every D and D_N pin thus has an inverter of its own whose input carries no D or D_N pin, because while GATE is high a storage node holds that net near the stored level (finding W4 of the design review), and no storage node drives another DICE latch's input directly (finding R6). Each copy of a bit has its own inverters, and the slave's Q goes to the voter. The block holds 48 dicelatch_1, 144 inv_1, 8 maj3_1 and 1 conb_1.

The register bench (benches/register) simulates one bit of this netlist, its three flip-flops and its voter on their extracted netlists, with d driven by a uxret_hv__inv_1 at 50 MHz. signoff's rows register_capture and register_capture_stiff in signoff/uxret_hv.toml require every capture to read right at tt and ss, with d from that inverter and with d from an ideal source through 100 ohm. In the CI run on commit 259f236 both copies captured all 32 bits at tt and at ss.

Flow
----

``make block`` runs three steps. flow/block.tcl places and routes the block in one OpenROAD run. flow/gds.tcl merges the GDS in Magic. report/area.tcl then sums the cell area from the DEF (doc/area.rst).

.. list-table::
   :header-rows: 1

   * - step
     - setting
   * - libraries
     - the kit's technology LEF sky130_fd_sc_hd__nom.tlef for the metal stack, views/site.lef and build/hv/lef/uxret_hv__CELL.lef of each cell
   * - floorplan
     - ``initialize_floorplan -utilization 20 -aspect_ratio 1`` on SITE uxret_hv. The core starts 10 vertical pitches and 2 rows in from the die corner, so its corner sits on a site and on a met1 track.
   * - tracks
     - li1, met1 and met2 at 0.48 um from 0.24 um in x and 0.37 um from 0.185 um in y, from the rule table. met3 to met5 take the technology LEF's pitches.
   * - well taps
     - ``tapcell -distance 14.4`` with uxret_hv__tap_1. The distance is the rule table's tap.distance, derived there from the kit's 15 um latch-up distance with tapcell's placement at row ends (finding R15).
   * - power
     - pdngen: met1 rails 0.48 um wide on every row edge, and met4 straps 1.6 um wide every 28.8 um, which join the rails of all rows into one VPWR and one VGND net and carry the block's supply pins.
   * - placement
     - global placement driven by wirelength, block pins on met2 and met3, detailed placement, then uxret_hv__fill_1 in every gap
   * - routing
     - global and detailed routing on met1 to met5, failing unless the detailed router ends with no violation
   * - GDS
     - Magic reads each cell's GDS read-only, so that the cells are copied as signoff judged them, then the kit's vias from the technology LEF and the block's DEF, and writes build/block/tmr_reg8.gds

The library has no Liberty yet, so no timing step runs, and the report says so. For the same reason there is no clock tree and no buffering. The library has no diode cell, so antennas are not repaired, and signoff's routed check does not judge them. Latch-up reach is judged by signoff's DRC of the routed block, which runs Magic's full rules with LU.2 and LU.3, so the project has no check of its own for it.

The run writes build/block/tmr_reg8.odb, tmr_reg8.def, tmr_reg8.gds, tmr_reg8.report and the logs flow.log and gds.log. signoff/uxret_hv.toml names the database and the GDS under [routed].

Results
-------

The figures come from .ci/run on a clean clone of commit 259f236, from build/block/tmr_reg8.report, the area report that ``make block`` printed, the detailed router's log and signoff's report.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 130.685 x 137.365 um
   * - core
     - 120.960 x 118.030 um, 29 rows
   * - cell area, OpenROAD's design area
     - 3174.599916 um2
   * - cell area, report/area.tcl from the DEF
     - 3174.6000 um2
   * - utilization
     - 22.24 %
   * - tap distance
     - 14.4 um
   * - taps
     - 124
   * - fill cells, left out of the cell area
     - 5683
   * - wire
     - 2456 um (met1 932 um, met2 1418 um, met3 105 um) and 895 vias
   * - place and route
     - 12.5 s wall, one thread
   * - GDS merge
     - 12.2 s wall
   * - signoff routed check
     - 9 of 9 items, 43 s: each cell used as now drawn, LVS with 964 devices matched, no violation in Magic's full rules or in the kit's KLayout deck

The cell area is the logic's 2932.3536 um2 (48 x 39.072, 144 x 5.8608, 8 x 25.3968 and 9.768 um2) and 124 taps of 1.9536 um2. The utilization is that area over the core's 14276.9088 um2. It is above 20 % because the floorplan sizes the core for the logic alone, before the taps, and rounds it to whole rows and sites.

The tap count follows from the core width. The first and last rows hold a tap every 14.4 um from 14.4 to 115.2 um, 8 each, because the next place, 129.6 um, lies past the core's 120.96 um. The 27 inner rows alternate between 14.4, 43.2, 72.0 and 100.8 um, and 28.8, 57.6, 86.4 and 115.2 um, so each holds 4, which gives 16 + 108 = 124. A listing of the taps of the run's DEF gave the same places.

The two cell areas differ by 0.000084 um2, within the 0.0001 um2 that the specification allows. OpenROAD's design area carries single precision, as doc/area.rst shows on trial designs, and a 32-bit float near 3175 um2 takes steps of 0.000222 um2, so the agreement is not assured for every block. ``make block`` fails on a miss unless signoff/pending lists it as uxret:area:flow_precision, and fails on a listed miss once the areas agree.
