# Strike studies

pairs_schematic.spice is a schematic study ahead of the strike bench, with twenty copies of the 12-transistor DICE latch on sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 (L 0.5 um, storage NMOS W 0.75 um, PMOS W 1.5 um, access NMOS W 0.75 um) at tt, 25 C and 3.3 V, and no wiring, junction or load capacitance. Each copy is written with GATE high, held opaque, struck at 3 ns on one node or one node pair with the double-exponential pulse (150 fC, 5 ps rise and 100 ps fall time constants) and read 3 ns later. All twenty strikes run in one transient with one model load and one thread, in about 15 s, and the first printed line is the charge of one strike current as run (149.8 fC).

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

In this run an adjacent pair Xi, X(i+1) flipped the latch when Xi stored 0 and X(i+1) stored 1, which is the strike that raises Xi and lowers X(i+1).
