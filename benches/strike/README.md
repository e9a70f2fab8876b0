# Strike bench

strike.tcl injects a single-event charge into the storage nodes of a latch and reads whether the latch keeps its state. It runs on uxret_hv__dicelatch_1, where every node alone must be held and each row of the hardening table is struck as a pair, and on the plain latch uxret_cmp__plainlatch, where every node alone must flip it and its critical charge is bisected. Each run simulates two copies of the cell side by side in one deck: the netlist that signoff extracts and the cell's schematic. A .control loop alters the sources from strike to strike, so each corner loads the models once for the strikes and once for the bisection.

| latch | storage nodes | netlist of the second copy | strikes |
| --- | --- | --- | --- |
| dice | X1, X2, X3 (net Q), X4 (net Q_N) | build/hv/spice/uxret_hv__dicelatch_1.spice | each node alone, and both nodes of each row of cells/dicelatch_1/uxret_hd__dicelatch_1.hardening.tcl, in both stored states |
| plain | Q, Q_N | twins/plainlatch/uxret_cmp__plainlatch.spice | each node alone in both stored states, and the bisection of each |

## Normal operation

The pulse is a double exponential, stated once in strike.tcl: 150 fC, a rise time constant of 5 ps and a fall time constant of 100 ps. It is ngspice's exp source with both delays at the strike time, whose current is the charge over the difference of the time constants, times the difference of the two exponentials. Every storage node of each copy carries such a source behind a 0 V source that senses its current, at rest until the loop alters it.

Each transient first writes the stored state with GATE high and D and D_N at the written levels. GATE falls at 1 ns, D and D_N go to the opposite levels at 2 ns, as data does while a latch holds, and the strike comes at 4 ns. The state is read 3 ns later, at 7 ns, where the transient ends. Stored 1 is Q high, so in the DICE latch X1 and X3 are high and X2 and X4 low.

A node storing 1 loses the charge and a node storing 0 gains it. A pair strike pushes each node the way its row's diffusion type pushes it, p diffusion up and n diffusion down, whatever the node stores. A row without types pushes both nodes away from their levels.

Every storage node must lie within 10 % of the supply of its written level just before the strike. At the read, every node must lie within 10 % of the supply of a rail, all of them as written (kept) or all of them opposite (flipped). Anything else is an undecided strike, which fails the run.

## Second measures

The charge that the sensed current carries into each struck node, integrated from 0 to the read, is compared with the stated charge, and charge_integrated_fc is the one furthest from it. The schematic copy is struck with the same strikes in the same transient and gives the flips again, with no parasitics. The plain latch's critical charge is bisected on both copies, and the DICE latch's slowest recovery on the layout copy is given again on the schematic copy. doc/strike.rst explains the differences.

## Critical charge

For each single strike on the plain latch, a .control while loop bisects the charge on one copy, with the other copy's sources at rest. The bracket starts at 0 and at 4 times the stated charge, which must flip the latch. A step flips it when the struck node ends more than half the supply from its stored level at the read. The loop stops at a bracket of 0.1 fC, within 20 steps, and a bracket still open after them fails the run. The critical charge of a strike is the middle of its bracket, and the latch's is the least of its four strikes.

## Running

Under signoff it is the command bench `strike` of signoff/uxret_hv.toml (dice) and of signoff/compare.toml (plain):

    signoff sim signoff/uxret_hv.toml strike --corner tt_025C_3v30
    signoff sim signoff/compare.toml strike --corner tt_025C_3v30

It then takes the corner, supply and temperature from signoff's environment, includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and works in $SIGNOFF_DIR. Outside signoff it takes one of the corners of char/library.tcl and the kit's model section for its process:

    tclsh benches/strike/strike.tcl dice --corner ss_100C_3v30
    tclsh benches/strike/strike.tcl plain --corner tt_025C_3v30

The layout copy is then build/extracted/CELL.spice (`make lib` writes the DICE latch's, and `make build/extracted/uxret_cmp__plainlatch.spice` the plain latch's), or the --netlist path. --schematic replaces the second copy's netlist and --folder the run folder.

| output | contents |
| --- | --- |
| RUN/layout.spice, RUN/schematic.spice | the two copies, renamed, with the storage nodes as ports |
| RUN/strikes/ | deck.sp and ngspice.out of the strikes |
| RUN/search/ | the same for the bisection (plain) |

RUN is $SIGNOFF_DIR under signoff and build/strike/LATCH/CORNER/ outside it. Each ngspice run has one thread and, outside signoff, seed 1. Transients take 1 ps steps and at most 2 ps.

## Results

Every figure is printed as `NAME = VALUE`, which signoff reads as strike.NAME. Per-strike figures are of the layout copy. In the names, NODE is the storage node in lower case and S the stored state.

| figure | latch | meaning |
| --- | --- | --- |
| charge_fc, tau_rise_ps, tau_fall_ps | both | the pulse as stated |
| charge_integrated_fc | both | the carried charge furthest from the stated one, over every struck node of both copies |
| single_NODE_S | both | 1 where the single strike flipped the latch, else 0 |
| pair_A_B_TYPES_S | dice | the same for a pair strike of a table row |
| single_flips, pair_flips | dice | single and pair strikes that flipped the layout copy |
| schematic_single_flips, schematic_pair_flips | dice | the same on the schematic copy |
| recovery_NODE_S_ps | dice | from the strike to the last time step at which the struck node lay more than 10 % of the supply from its level, for each single strike that the latch held |
| recovery_ps | dice | the greatest of those |
| schematic_recovery_ps, recovery_ratio | dice | the same strike's recovery on the schematic copy, and the layout's over it |
| plain_flips, schematic_plain_flips | plain | single strikes that flipped each copy |
| qcrit_NODE_S_fc | plain | the critical charge of each single strike on the layout copy |
| plain_qcrit_fc, schematic_plain_qcrit_fc | plain | the least critical charge on each copy |
| plain_qcrit_ratio | plain | the layout's over the schematic's |

| exit status | meaning |
| --- | --- |
| 0 | every run finished and was read |
| 1 | a netlist, the hardening table or a storage node is missing or garbled, ngspice failed, its output was cut short or held a failed measure, a transient ended before the read, a latch did not hold its written state before a strike, a strike was undecided, or a bisection had no bracket or did not close it |
| 2 | an argument was not understood |

tests/strike.test holds the bench's own tests. Most read cases from tests/cases/strike without ngspice. Two run it: a strike 0.2 fC below the plain latch's bracket keeps it and one 0.2 fC above flips it, and the recovery time of X4 in the DICE latch agrees within 2 % with a deck written apart, with a behavioural current source and ngspice's own crossing measure.

## The schematic pair study

pairs_schematic.spice is a schematic study made before the bench, with twenty copies of the 12-transistor DICE latch on sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 (L 0.5 um, storage NMOS W 0.75 um, PMOS W 1.5 um, access NMOS W 0.75 um) at tt, 25 C and 3.3 V, and no wiring, junction or load capacitance. Each copy is written with GATE high, held opaque, struck at 3 ns on one node or one node pair with the stated pulse and read 3 ns later. All twenty strikes run in one transient with one model load and one thread, in about 15 s, and the first printed line is the charge of one strike current as run (149.8 fC).

    ngspice -b pairs_schematic.spice | grep -E '^charge|flipped'

| struck nodes | stored X1..X4 = 0101 | stored X1..X4 = 1010 |
| --- | --- | --- |
| X1 | kept | kept |
| X2 | kept | kept |
| X3 | kept | kept |
| X4 | kept | kept |
| X1, X2 | flipped | kept |
| X2, X3 | kept | flipped |
| X3, X4 | flipped | kept |
| X4, X1 | kept | flipped |
| X1, X3 | flipped | flipped |
| X2, X4 | flipped | flipped |

In this run an adjacent pair Xi, X(i+1) flipped the latch when Xi stored 0 and X(i+1) stored 1, which is the strike that raises Xi and lowers X(i+1). Its pairs push each node away from its level, as an untyped row does, where the bench pushes each by its row's diffusion type.
