# Stress parameters of the kit's inv_1

stress.tcl simulates sky130_fd_sc_hd__inv_1 as `signoff extract signoff/kitref.toml` writes it, at two points of the kit's Liberty tables at tt_025C_1v80 and ss_100C_1v60. Each corner runs twice, once with the devices as extracted and once with the stress parameters that the kit's CDL gives them. The kit's SPICE netlist and Magic's extraction leave these parameters out. The decks are written by the characteriser's own `char::deck`, with its model loading, thresholds, ramp, hold and time step, and read back by `char::read_run` and `char::arc_tables`. Only the input slews and loads are cut down to the two points. Each deck is one ngspice run on one thread.

    tclsh benches/kit_stress/stress.tcl

It takes no arguments and is run from the project's root, or as `make kit-stress`, which `make test` runs. It needs the extracted netlist and the characteriser's kitref Liberty at both corners, which `make lib` writes. doc/characterisation.rst gives the figures of the CI run under The kit as reference.

| input | path |
| --- | --- |
| extracted netlist | build/extracted/sky130_fd_sc_hd__inv_1.spice |
| characteriser's tables | build/lib/kitref__CORNER.lib |
| kit's tables and thresholds | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__CORNER.lib |
| stress parameters | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl |

| output | contents |
| --- | --- |
| build/kit_stress/report.txt | the report, which is printed too |
| build/kit_stress/sky130_fd_sc_hd__inv_1.stressed.spice | the extracted netlist with the stress parameters added |
| build/kit_stress/CORNER/without/, build/kit_stress/CORNER/with/, build/kit_stress/CORNER/current/ | deck.sp and ngspice.out of each run, the last of the on-current deck |

## Points

The points are the middle of the kit's 7 by 7 grid and its slowest corner, given as 1-based indexes of input slew and load. The values are the characteriser's grid, and the bench checks that each is an index point of the kit's table. The deck also keeps the table's greatest load, because the characteriser scales its hold and time step by it. It therefore runs every pairing of the chosen slews and loads, and the report gives the two points.

| corner | point | input slew | load |
| --- | --- | --- | --- |
| tt_025C_1v80 | 4,4 | 0.1224745 ns | 0.009520609 pF |
| tt_025C_1v80 | 7,7 | 1.5 ns | 0.181284 pF |
| ss_100C_1v60 | 4,4 | 0.2236068 ns | 0.01431272 pF |
| ss_100C_1v60 | 7,7 | 5 ns | 0.409708 pF |

## Stress parameters

The CDL gives both devices of inv_1 sa = 0.265 um, sb = 0.265 um and sd = 0.28 um, and the bench reads them from it for each device model. The model subcircuits of libs.tech/combined take sa, sb and sd with a default of 0, which turns the length-of-diffusion stress off, and pass them to the BSIM4 device. The kit's models set `.option scale=1u`, and ngspice scales sa, sb and sd by it as it does w and l, so the figures are given in um as the CDL writes them. Each deck prints the sa, sb and sd that every device took, and a run is refused unless they are the CDL's figures in metres with stress and 0 without. sd acts only between the fingers of a multi-finger device, so on these single-finger devices sa and sb carry the effect. A run in which the stress changes no figure by 0.1 % or more is refused as well.

## Report

For each corner, point and arc (cell_rise, cell_fall, rise_transition, fall_transition) the report gives the kit's table value, the figures without and with stress, and their errors against the kit's table in percent. It then gives the median error without and with stress, and the median effect of the stress, for the rising and falling figures of each corner, and counts the falling figures that lie below the kit's table.

The effect of the stress is compared with a hand estimate. A further deck per corner gives the on-current of each device, with gate and drain at the supply, without and with the stress. The estimate takes a delay as inversely proportional to the current of the device that drives the edge, the p device for the rising output and the n device for the falling one. The median effect on an edge's figures must lie between 0.5 and 1.0 times its estimate, because the input ramp's share of a delay does not move with the current. A factor of 2 in either direction, or an edge or sense swapped, falls outside.

The run without stress is cross-checked against build/lib/kitref__CORNER.lib at the same points, and every figure must lie within 2 % of it. The deck writer and reader are the characteriser's, so this check confirms the netlist, models, grid points and reading rather than the method of measurement.

| exit status | meaning |
| --- | --- |
| 0 | the report is written and the cross-check agrees |
| 1 | an input is missing or garbled, ngspice failed, a device did not take its stress, an effect lies outside its estimate's bounds, or the cross-check does not agree (the report is then still written) |
| 2 | an argument was given |
