# uxret

uxret is a standard-cell library for SkyWater SKY130 control logic that must tolerate single-event upsets on the 5 V devices. Cells are hand-placed on the 2.72 um row of sky130_fd_sc_hd, where they abut the kit's own cells, and a Tcl retargeter run in Magic batch mode moves them to a 4.07 um thick-oxide row. The retargeter keeps the storage-node pairs of each DICE cell at least the separation that the cell's hardening table states.

| library | row | site | devices | supply |
| --- | --- | --- | --- | --- |
| uxret_hd | 2.72 um, abuts sky130_fd_sc_hd | unithd, 0.46 um | nfet_01v8, pfet_01v8_hvt | 1.8 V |
| uxret_hv | 4.07 um, 11 met1 pitches of 0.37 um | uxret_hv, 0.48 um | nfet_g5v0d10v5, pfet_g5v0d10v5 | 3.3 V |

The source library holds dicelatch_1, maj3_1, inv_1, conb_1, tap_1 and fill_1, and the retargeter takes all six to the 4.07 um row (doc/retarget.rst). The DICE latch carries a hardening table, which the retargeter keeps, and the project's separation check measures it on the GDS of both rows. Magic batch scripts write each target cell's GDS, LEF and extracted netlist (doc/views.rst). A Tcl characteriser writes the Liberty of inv_1, conb_1, maj3_1 and the DICE latch on both rows with ngspice, and the library Verilog with specify delays from it (doc/characterisation.rst). A write bench drives the target DICE latch through the library's inv_1 at the Liberty's limits (benches/write), and today it loses both writes, which signoff/pending lists. A strike bench injects a 150 fC charge into the storage nodes of the target DICE latch, alone and in the pairs of its hardening table, and into those of a plain cross-coupled latch drawn by hand on the 4.07 um row for comparison (benches/strike, doc/strike.rst). OpenROAD places and routes the test block tmr_reg8, a triplicated 8-bit register with voters, on the 4.07 um row (doc/block.rst), and a Tcl area report sums its cells (doc/area.rst). A register bench simulates one bit of tmr_reg8 as its netlist wires it, with d driven by the library's inv_1, and counts the captures that read wrong (benches/register). The source library's routed block and the remaining cells are not built yet, and signoff/pending lists each of them with its reason.

## Layout of the repository

| path | contents |
| --- | --- |
| rules/ | the rule table of the target row, its loader and its checks |
| cells/CELL/ | source layout (.mag), the Magic Tcl script that drew it, SPICE schematic, Verilog model, hardening table |
| retarget/ | the retargeter (Magic Tcl), the schematic conversion and the row check |
| twins/ | cells drawn by hand on the 4.07 um row for comparison, each with its Magic Tcl drawing script, today the plain latch |
| views/ | Magic batch script that writes GDS, LEF and the extracted netlist, and the writers of the SITE, the library LEF and the target Verilog models |
| lef/ | uxret_hv.lef, the committed LEF of the 4.07 um library with its SITE |
| char/ | the characteriser (Tcl), with the libraries' cells, corners and table points in char/library.tcl |
| lib/ | the committed Liberty of both libraries at their corners |
| verilog/ | the committed Verilog of both libraries, with specify delays |
| checks/ | the separation check and the licon.9 check (KLayout Python), and the pin check (Tcl) |
| report/ | the area report (OpenROAD Tcl) and the figures of the lesson "Standard cells: the library's building blocks" |
| flow/ | the netlist of tmr_reg8 and its generator, the OpenROAD script that places and routes it, and the Magic script that merges its GDS |
| flow/kit/ | OpenROAD-flow-scripts configurations that floorplan the lesson's two registers on sky130hd |
| signoff/ | sign-off configurations, locked limits, the pending list |
| doc/ | design review, source cells, retargeter, views, characterisation, strike test, the two rows compared, test block, area report |
| benches/ | simulation studies and benches |
| tests/ | tcltest and pytest cases, their inputs in tests/cases/, files taken from elsewhere in tests/fixtures/, planted faults in tests/faults/ |

## Commands

    make                   # the layout views of every cell of both rows (GDS, LEF, extracted netlist), into build/
    make views CELL=NAME   # one cell's views on both rows, as a fault build does
    make update-views      # copies the rebuilt views/site.lef, lef/uxret_hv.lef, Liberty and Verilog into the project
    make retarget          # the source cells on the 4.07 um row, into build/hv/mag and build/hv/spice
    make retarget SRC=path/to/uxret_hd__NAME.mag   # a cell of your own, with its views
    make lib               # Liberty of every characterised cell at every corner, the library Verilog, and the kit's cells as reference
    make lib CELL=NAME     # one of the library's cells, on both libraries at their corners
    make corners           # Liberty of uxret_hv at ff_n40C_3v30, sf_025C_3v30 and fs_025C_3v30, and the write bench at each (benches/write)
    make kit-stress        # the kit's inv_1 without and with the stress parameters of its CDL (benches/kit_stress)
    make check-rows        # every target cell between two taps, and the plain latch beside itself, in Magic's full DRC
    make check-separation  # measures every cell that has a hardening table, on both rows
    make check-pins        # lists the track crossings of every signal pin of the target LEF, and those the router can land on
    make check-uncoded     # licon.9, poly contact to PSDM, on every cell of both rows and on the routed block
    make area              # the lesson's area figures from the kit, and its two registers floorplanned (doc/area.rst)
    make block             # tmr_reg8 placed, routed and merged to GDS in build/block, with its report and area sum (doc/block.rst)
    make strike-report     # the line of each strike from signoff's last runs of the strike bench
    make test              # every test and check, signoff run on each configuration, then signoff/pending

`make test` is what CI runs (.ci/run). `make` first loads the rule table with `tclsh rules/load.tcl rules/target.tcl`, which checks it against its own rules and stops the build with the file, line and entry of any fault. A cell's source is its .mag. The drawing script beside it repaints it, for example `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/inv_1/draw.tcl`, and a test holds each .mag equal to its script's output.

The committed views/site.lef, lef/uxret_hv.lef, lib/*.lib and verilog/*.v are generated. After a change that moves them, `make update-views` copies the rebuilt files over them, and signoff's rebuilt check fails until that is done.

## A cell of your own

A cell drawn on the unithd row with the sky130_fd_sc_hd template goes to the 4.07 um row in one command. Save it from Magic as it is, with its labels, ports and subcells, and put its schematic beside it under the same name with .spice, as a SPICE or CDL netlist. Then, from the project's root:

    make retarget SRC=path/to/uxret_hd__NAME.mag

The target cell is uxret_hv__NAME, named after the file without its uxret_hd__ prefix. The command converts the schematic first, so that a netlist with a model of no target device fails before placement. It then writes build/hv/mag/uxret_hv__NAME.mag, the converted schematic build/hv/spice/uxret_hv__NAME.spice, and the GDS, LEF and extracted netlist under build/hv/gds, build/hv/lef and build/hv/pex. It prints the site counts and Magic's DRC count, and fails if that count is not zero. A run that fails at any step leaves no file of the cell in build/hv but its logs, which are in build/hv/log, and the message names the log. Without a schematic the views are written from the layout's port labels, and the log says so. A hardening table beside the layout, uxret_hd__NAME.hardening.tcl, is kept like a library cell's, and the log gives each row's slack.

The converted schematic's .subckt is named uxret_hv__NAME. A source .subckt named uxret_hd__ after another cell is refused, so a copy of uxret_hd__inv_1 saved as uxret_hd__myinv.mag needs its .subckt renamed to uxret_hd__myinv. A .subckt of any other name, such as a kit-style name, is renamed.

Today the retargeter takes cells drawn as the library's own cells are drawn. It refuses a cell whose poly contacts span more than the poly contact window of the target row, a device whose scaled W leaves its band, a gate, diffusion contact or pin that the shapes around it push from its fixed place, a device whose model is not in the converter's model map, and a layer that the rule table's layer map does not hold. Most cells drawn in the kit's own style, with poly contacts at several heights, are refused for the first or third reason. Each refusal names the shape by its layer in the source and its place, and then the limit. The Limits section of doc/retarget.rst gives each limit, and its Source forms and Schematic forms sections give the forms that the reader and the converter take.

Liberty comes from `make lib`, which characterises the library's cells only, so `make lib CELL=` takes one of them and not a cell of your own.

## Sign-off

The project is signed off by `signoff`, the sign-off command installed on the machine, run whole on each library as `signoff run signoff/uxret_hd.toml` and `signoff run signoff/uxret_hv.toml`, on the characteriser's run of the kit's own cells as `signoff run signoff/kitref.toml`, and on the cells drawn for comparison with the strike bench on the plain latch as `signoff run signoff/compare.toml`. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which CI allows while the library is being built. No release is made while signoff/pending holds a row.

## Tools

| tool | use |
| --- | --- |
| signoff | sign-off: DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs |
| Magic | drawing, GDS and LEF, extraction |
| Netgen | LVS, called by signoff |
| KLayout | DRC, called by signoff, and the separation and licon.9 checks through the klayout module of $PYTHON_EXE |
| pytest | tests of the separation and licon.9 checks, installed by make test into build/venv from tests/requirements.txt |
| ngspice | characterisation and simulation |
| OpenROAD | placement and routing of the test block, the area report |
| OpenROAD-flow-scripts | floorplans of the lesson's registers on sky130hd, from $FLOW_HOME (default /opt/orfs/flow) |
| tclsh with tcllib | scripts and tcltest |

PDK_ROOT must point at the kit (default /opt/pdk, holding sky130A). Every package that the specification names is served on this machine, so none is replaced by another.
