Strike test
===========

The strike test injects a single-event charge into the storage nodes of the target DICE latch, uxret_hv__dicelatch_1, and into those of a plain cross-coupled latch with the same storage devices, uxret_cmp__plainlatch. The DICE latch must hold a strike on any one node at tt and ss, and the plain latch must flip under the same strike. Each row of the DICE latch's hardening table is also struck as a pair, and its outcome is reported. benches/strike/strike.tcl is the bench, and its README gives the deck, the timing of a strike and the rules by which a strike is read as kept, flipped or undecided.

The pulse is a double exponential of 150 fC with a rise time constant of 5 ps and a fall time constant of 100 ps. A node storing 1 loses the charge and a node storing 0 gains it. A pair strike pushes p diffusion up and n diffusion down, as the row's types state. The latch is written, made opaque, its data changed to the opposite levels and left to settle before the strike at 4 ns, and it is read 3 ns later.

The plain latch
---------------

uxret_cmp__plainlatch is two cross-coupled inverters on Q and Q_N with an NMOS access device on each, gated by GATE, writing D into Q and D_N into Q_N. Its devices have the sizes of the storage devices of uxret_hv__dicelatch_1, so the two latches differ only in how they store a bit.

.. list-table::
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - type
     - W (um)
     - L (um)
   * - P1
     - Q
     - Q_N
     - VPWR
     - pfet_g5v0d10v5
     - 0.42
     - 0.5
   * - N1
     - Q
     - Q_N
     - VGND
     - nfet_g5v0d10v5
     - 0.615
     - 0.5
   * - P2
     - Q_N
     - Q
     - VPWR
     - pfet_g5v0d10v5
     - 0.42
     - 0.5
   * - N2
     - Q_N
     - Q
     - VGND
     - nfet_g5v0d10v5
     - 0.615
     - 0.5
   * - A1
     - Q
     - GATE
     - D
     - nfet_g5v0d10v5
     - 0.615
     - 0.5
   * - A2
     - Q_N
     - GATE
     - D_N
     - nfet_g5v0d10v5
     - 0.615
     - 0.5

twins/plainlatch/draw.tcl draws it by hand on the 4.07 um row, 8 sites wide, with the template procs of twins/draw.tcl, which take the rails, wells, rail contacts and full-width hint bands from the rule table as the retargeter paints them. Its schematic and Verilog model, beside the script, are written apart from the layout. One N diffusion holds A1, N1, N2 and A2 in a row that shares the contacts of D, Q, VGND, Q_N and D_N, and the P diffusion above it holds P1 and P2 on either side of one VPWR contact. The P devices sit at the top of their band. The two access gates meet in a poly strip below the N row, 0.21 um below the end caps of the storage gates, so GATE needs no metal. The cross-coupling is in li1. Q's poly contact sits at the bottom of the poly contact window and Q_N's at the top, so that the two wires pass each other 0.17 um apart.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - track crossing (um)
   * - D
     - input
     - 0.24, 1.665
   * - D_N
     - input
     - 3.60, 1.665
   * - GATE
     - input
     - 0.72, 1.665
   * - Q
     - output
     - 1.20, 2.775
   * - Q_N
     - output
     - 2.64, 2.405

signoff/compare.toml judges its drc, lvs, pex and lef, with uxret_hv__tap_1 as its tap. The analog kind that the locked limits of that configuration set has no abutment check, so ``make check-rows`` puts the plain latch beside uxret_hv__tap_1 and beside itself, mirrored on either side, in Magic's full DRC. No row is flipped across a rail there and the KLayout deck does not judge the junctions, which the pending row uxret:compare:abutment states. The analog kind also fails lvs on uxret_hv__tap_1, whose schematic holds no device, while the cells kind of signoff/uxret_hv.toml passes the same GDS and schematic in the same run. The pending row compare:lvs:uxret_hv__tap_1 states that.

Results
-------

The figures below are the strike bench's own lines in the CI run on a clean clone of commit 3be7a0e, from signoff's spec runs in build/signoff/uxret_hv/spec/strike and build/signoff/compare/spec/strike.

.. list-table:: The DICE latch
   :header-rows: 1

   * - figure
     - tt_025C_3v30
     - ss_100C_3v30
     - bound
   * - single-node strikes that flip it, of 8
     - 0
     - 0
     - 0
   * - pair strikes that flip it, of 16
     - 8
     - 8
     - reported
   * - greatest recovery time
     - 815 ps
     - 967 ps
     - reported
   * - charge carried, furthest from 150 fC
     - 150.06 fC
     - 150.06 fC
     - 148.5 to 151.5 fC

Each pair strike flipped the latch in exactly one of its two stored states, the same at tt and ss.

.. list-table:: Pair strikes on the DICE latch
   :header-rows: 1

   * - row of the table
     - stored 1 (X1..X4 = 1010)
     - stored 0 (X1..X4 = 0101)
   * - X1 X3 p p
     - kept
     - flipped
   * - X1 X3 n n
     - flipped
     - kept
   * - X2 X4 p p
     - flipped
     - kept
   * - X2 X4 n n
     - kept
     - flipped
   * - X1 X2 p n
     - kept
     - flipped
   * - X2 X3 p n
     - flipped
     - kept
   * - X3 X4 p n
     - kept
     - flipped
   * - X4 X1 p n
     - flipped
     - kept

A same-state pair flips the latch where both nodes are pushed away from their common level, raised through p diffusion when both hold 0 and lowered through n diffusion when both hold 1. An adjacent row raises Xi and lowers X(i+1), and it flips the latch where Xi holds 0 and X(i+1) holds 1. In the other state each push only drives a node further towards its own rail. This is the pattern of the schematic pair study in benches/strike, which pushed each node away from its level, on a schematic with 1.5 um PMOS and no parasitics.

The recovery time runs from the strike to the last time step at which the struck node lies more than 10 % of the supply from its level. It is 651 to 815 ps for a node storing 1 and 419 to 435 ps for a node storing 0 at tt, and 747 to 967 ps and 491 to 505 ps at ss. A node storing 1 is restored by a 0.42 um PMOS, the size that cells/dicelatch_1/sizing.rst chose for the write margin, and a node storing 0 by a 0.615 um NMOS. Every node recovers within a third of the 3 ns before the read.

.. list-table:: Recovery of the struck node of the DICE latch (ps)
   :header-rows: 1

   * - node
     - stored 1, tt
     - stored 0, tt
     - stored 1, ss
     - stored 0, ss
   * - X1
     - 651
     - 429
     - 747
     - 495
   * - X2
     - 419
     - 787
     - 491
     - 931
   * - X3 (Q)
     - 681
     - 435
     - 787
     - 505
   * - X4 (Q_N)
     - 429
     - 815
     - 505
     - 967

.. list-table:: The plain latch
   :header-rows: 1

   * - figure
     - tt_025C_3v30
     - ss_100C_3v30
     - ff_n40C_3v30
     - bound
   * - single-node strikes that flip it, of 4
     - 4
     - 4
     - 4
     - 4 at tt and ss
   * - critical charge, Q storing 1
     - 21.64 fC
     - 20.03 fC
     - 23.99 fC
     -
   * - critical charge, Q storing 0
     - 40.61 fC
     - 35.12 fC
     - 46.33 fC
     -
   * - critical charge of the latch, layout
     - 21.57 fC
     - 19.96 fC
     - 23.91 fC
     - reported
   * - critical charge of the latch, schematic
     - 16.59 fC
     - 14.76 fC
     - 19.08 fC
     -
   * - layout over schematic
     - 1.300
     - 1.352
     - 1.253
     - 0.667 to 1.5

A node storing 1 is the weaker, because its restoring device is the 0.42 um PMOS. The least critical charge is about a seventh of the stated 150 fC. The architecture's estimate of 40 to 80 fC came from a schematic with 1.5 um PMOS, before the DICE latch's pull-ups were cut to 0.42 um for its write margin.

Second measures
---------------

**Charge.** The current of ngspice's exp source with both delays at the strike time is the stated charge over the difference of the time constants, times the difference of the two exponentials, and its integral is the stated charge. The bench integrates the current that the 0 V source beside each struck node senses and compares every strike with 150 fC. The furthest is 150.06 fC, 0.04 % high, at every corner of both configurations.

**Critical charge.** The plain latch's critical charge is bisected again on its schematic, in the same deck. The layout's is 1.25 to 1.35 times the schematic's. The extracted netlist gives Q the junctions of three drains (0.29 um2 in all) and 1.01 fF of wiring capacitance, 0.41 fF of it to Q_N, and the schematic holds none of these. A strike must carry the struck node past the switching point of the other inverter before the restoring device removes the charge, so a node with more capacitance needs more charge.

**Recovery time.** The DICE latch's slowest recovery on the layout is given again on the schematic copy, 547 ps at tt and 609 ps at ss, so the layout's is 1.49 and 1.59 times the schematic's, for the reason above. This shows the effect of the parasitics but does not test the bench's measure, which is the same on both copies. tcltest strike-recovery-second does that. It writes a deck of its own for the strike on X4 storing 1 on the extracted netlist at tt, with a behavioural current source and ngspice's own measure of the last crossing, and requires the two figures to agree within 2 %. In its run during development the bench gave 815 ps and the deck 816.0 ps.

**Flips.** The schematic copy, struck in the same transients, gave the same flips at tt and ss: no single-node flip and the same 8 pair flips in the DICE latch, and all 4 single-node flips in the plain latch.

Limits of the test
------------------

The bench strikes the storage nodes only. The inputs, GATE and the nodes of a latch while it is transparent are not struck. Each strike comes with D and D_N at the opposite levels to those written, and none with them held at the written levels. A strike is read once, 3 ns after it, and a node still recovering then fails the run as undecided rather than passing. The bisection reads a step as flipped by half the supply at the same time, so a step within a few fC of the critical charge can be read before it has settled.
