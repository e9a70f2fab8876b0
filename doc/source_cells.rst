Source cells
============

The source library is drawn on the unithd row of sky130_fd_sc_hd, 2.72 um high with 0.46 um sites. Each cell is hand-placed by the drawing script in its folder under cells/ and passes drc, abutment, lvs, pex, lef, original and logic in ``signoff run signoff/uxret_hd.toml``.

Site counts
-----------

The widths below are the SIZE of each LEF written by ``make views`` into build/hd/lef, which signoff's lef check holds equal to the layout. The kit's widths are the SIZE of the nearest cell in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef.

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - sites
     - nearest sky130_fd_sc_hd cell
     - its sites
   * - uxret_hd__dicelatch_1
     - 6.90
     - 15
     - dlxtp_1
     - 12
   * - uxret_hd__maj3_1
     - 4.14
     - 9
     - maj3_1
     - 8
   * - uxret_hd__inv_1
     - 1.38
     - 3
     - inv_1
     - 3
   * - uxret_hd__conb_1
     - 1.38
     - 3
     - conb_1
     - 3
   * - uxret_hd__tap_1
     - 0.46
     - 1
     - tapvpwrvgnd_1
     - 1
   * - uxret_hd__fill_1
     - 0.46
     - 1
     - fill_1
     - 1

The DICE latch costs three sites more than the kit's plain latch. Its X1 and X3 drains lie on either side of a 1.7 um D diffusion, which is what the 2.0 um between their n drains asks, and the routing around the single row of poly contacts takes the rest.

DICE latch floorplan
--------------------

The n row holds two groups of four devices that share the D diffusion in the middle. From left to right they are A4, N4, N1 and A1, then A3, N3, N2 and A2, with D_N at both ends. The p row holds P2 and P1 over the left group and P3 and P4 over the right one. The X1 gate (N4 and P2) and the X3 gate (N2 and P4) each run as one poly line from the n row to the p row. P1 reaches N3 along a poly track above the contact row, which joins the two X4 gates. Every other gate has its own contact in the row at 1.075 to 1.245 um.

The X1 and X3 drains are joined by straight li1 lanes from the n row to the p row. X2, X4 and GATE cross the cell on metal1 at the contact row and at the two channel levels above it, and the two D_N ends are joined on metal1 over the n row. Q is X3 and Q_N is X4.

Separation on the source row
----------------------------

``make check-separation`` measures the cell's GDS against cells/dicelatch_1/uxret_hd__dicelatch_1.hardening.tcl. Every row holds, so the source cell meets its own table.

.. list-table::
   :header-rows: 1

   * - pair
     - diffusion
     - distance (um)
     - limit (um)
   * - X1 X3
     - p p
     - 2.050
     - 2.0
   * - X1 X3
     - n n
     - 2.020
     - 2.0
   * - X2 X4
     - p p
     - 4.580
     - 2.0
   * - X2 X4
     - n n
     - 4.580
     - 2.0
   * - X1 X2
     - p n
     - 3.740
     - 2.0
   * - X2 X3
     - p n
     - 3.284
     - 2.0
   * - X3 X4
     - p n
     - 3.298
     - 2.0
   * - X4 X1
     - p n
     - 3.726
     - 2.0

Two rows were also worked out from the drawing script. The X1 and X3 p drains end at 2.315 um and start at 4.365 um, 2.050 um apart. The X2 p drain ends at x = 1.285 um and y = 2.065 um, and the X3 n drain starts at x = 4.35 um and ends at y = 0.885 um, so their distance is the square root of 3.065 squared plus 1.18 squared, 3.284 um.

Voter floorplan
---------------

maj3_1 is the mirror majority gate with an output inverter. Both rows hold the gates A, B, C, B and A of the mirror, then the inverter, which takes its source from the mirror's last rail region. B's two gates are joined on metal1 at the contact row and A's at the channel level above it, so both straps pass over the contact of C.

So that the router can reach C on the target row, the n regions on either side of the C gate keep their li1 to the width of their contact, enclosed by 0.08 um in y instead of in x, and a li1 strip runs from C's contact down over its gate to 0.255 um, 0.17 um from each region and from the rail (li.3). The left half of the cell moved 0.075 um to make the room, and the cell stays 9 sites wide. On the source row the strip still ends under the n-row metal1, so C, like the D input of dicelatch_1, has no crossing there that an mcon can reach. The retargeter carries the strip on to a clear crossing on the target row (doc/retarget.rst), and the source row's own routed block, which is not built yet, is listed in signoff/pending.
