# uxret

uxret is a standard-cell library for SkyWater SKY130 control logic that must tolerate single-event upsets on the 5 V devices. Cells are hand-placed on the 2.72 um row of sky130_fd_sc_hd, where they abut the kit's own cells, and a Tcl retargeter run in Magic batch mode moves them to a 4.07 um thick-oxide row. The retargeter keeps the storage-node pairs of each DICE cell at least the separation that the cell's hardening table states.

| library | row | site | devices | supply |
| --- | --- | --- | --- | --- |
| uxret_hd | 2.72 um, abuts sky130_fd_sc_hd | unithd, 0.46 um | nfet_01v8, pfet_01v8_hvt | 1.8 V |
| uxret_hv | 4.07 um, 11 met1 pitches of 0.37 um | uxret_hv, 0.48 um | nfet_g5v0d10v5, pfet_g5v0d10v5 | 3.3 V |

The source library holds dicelatch_1, maj3_1, inv_1, conb_1, tap_1 and fill_1. The DICE latch carries a hardening table, and the project's separation check measures it on the cell's GDS. The retargeter takes inv_1, conb_1, tap_1, fill_1 and maj3_1 to the 4.07 um row (doc/retarget.rst). Its hardening constraints, the views and sign-off of the 4.07 um library and the remaining cells are not built yet, and signoff/pending lists each of them with its reason.

## Layout of the repository

| path | contents |
| --- | --- |
| rules/ | the rule table of the target row, its loader and its checks |
| cells/CELL/ | source layout (.mag), the Magic Tcl script that drew it, SPICE schematic, Verilog model, hardening table |
| retarget/ | the retargeter (Magic Tcl), the schematic conversion and the row check |
| checks/ | the separation check (KLayout Python) |
| views/ | Magic batch script that writes GDS and LEF |
| signoff/ | sign-off configurations, locked limits, the pending list |
| doc/ | design review, source cells, retargeter |
| benches/ | simulation studies and benches |
| tests/ | tcltest and pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |

## Commands

    make                   # builds every view of every cell that exists, into build/
    make retarget          # the source cells on the 4.07 um row, into build/hv/mag and build/hv/spice
    make retarget SRC=path/to/cell.mag   # a cell of your own, and path/to/cell.spice when it exists
    make check-rows        # every target cell between two taps, in Magic's full DRC
    make check-separation  # measures every cell that has a hardening table
    make test              # every test, the separation check, signoff run on each configuration, then signoff/pending

A cell with a hardening table beside it is refused until the retargeter keeps hardening tables. `make test` is what CI runs (.ci/run). `make` first loads the rule table with `tclsh rules/load.tcl rules/target.tcl`, which checks it against its own rules and stops the build with the file, line and entry of any fault. A cell's source is its .mag. The drawing script beside it repaints it, for example `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/inv_1/draw.tcl`, and a test holds each .mag equal to its script's output.

## Sign-off

The project is signed off by `signoff`, the sign-off command installed on the machine, run whole as `signoff run signoff/uxret_hd.toml`. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which CI allows while the library is being built. No release is made while signoff/pending holds a row.

## Tools

| tool | use |
| --- | --- |
| signoff | sign-off: DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs |
| Magic | drawing, GDS and LEF, extraction |
| Netgen | LVS, called by signoff |
| KLayout | DRC, called by signoff, and the separation check through the klayout module of $PYTHON_EXE |
| pytest | tests of the separation check, installed by make test into build/venv from tests/requirements.txt |
| ngspice | simulation |
| OpenROAD | placement and routing of the test block |
| tclsh with tcllib | scripts and tcltest |

PDK_ROOT must point at the kit (default /opt/pdk, holding sky130A). Every package that the specification names is served on this machine, so none is replaced by another.
