# DICE latch write bench

write.tcl writes 0 and 1 into uxret_hv__dicelatch_1 the way a block drives it, and checks the latch's Liberty against that. D, D_N and GATE are each driven by one extracted uxret_hv__inv_1, Q and Q_N each carry the max_capacitance that the Liberty gives the pin, and GATE's pulse and D's edges are timed from the Liberty's setup, hold and minimum pulse width at the slews that the drivers produce. The access devices tie D and D_N straight to the storage nodes, so these writes show what the characteriser's ideal ramps cannot. The bench shares no deck writer or measurement with the characteriser. It reads the Liberty and the netlists with the characteriser's readers and, outside signoff, takes the corner and the kit's model section from it.

| latch port | connection |
| --- | --- |
| D, D_N | each the output of its own uxret_hv__inv_1, a complementary pair |
| GATE | the output of a third uxret_hv__inv_1 |
| Q, Q_N | a capacitor of the pin's max_capacitance to ground |
| VPWR, VPB | the corner's supply |
| VGND, VNB | ground |

## Normal operation

Each write starts from the opposite stored state. A preceding write holds GATE high for 10 ns with D at the old level, and the stored state is checked 10 ns after it. In the write itself GATE is high for exactly the Liberty's minimum pulse width, D and D_N cross 50 % at the latch pins exactly the Liberty's setup before GATE falls, and they return to the old level exactly the hold after GATE falls. This is the latest data and the shortest pulse that static timing allows. Where the setup is longer than the pulse width, D changes before GATE rises. A write lands when Q and Q_N both end within 10 % of the supply of their new rails, 10 ns after the last edge.

Times are 50 % crossings and slews are taken from 20 to 80 % of the supply. The Liberty's figures are read at the slews that the calibration run measures at the latch pins, at the max_capacitance of the pin that each table names as its related_output_pin.

| figure | Liberty table | related_pin_transition | constrained_pin_transition |
| --- | --- | --- | --- |
| setup of the write of 1 | D, setup_falling, rise_constraint | GATE falling | D rising |
| setup of the write of 0 | D, setup_falling, fall_constraint | GATE falling | D falling |
| hold of the write of 1 | D, hold_falling, fall_constraint | GATE falling | D falling back |
| hold of the write of 0 | D, hold_falling, rise_constraint | GATE falling | D rising back |
| pulse width | GATE, min_pulse_width, rise_constraint | GATE rising | |

A hold constraint concerns the edge of D that comes after GATE falls, so the write of 1, whose D falls back, takes the hold of D falling. Each axis is identified by the variable that the table's lu_table_template gives it, and an index that the table leaves out is taken from its template. Values are interpolated linearly between table points along every axis, as static timing does. A value outside a table's index is held at the end point, and the bench prints a note that says so. The Liberty must be in ns and pF with the thresholds above, and where it states a nominal supply or temperature, these must be the corner's.

## Driver inputs

The inputs of the three drivers are straight ramps of one slew. It starts as the greatest input transition that indexes the latch's constraint tables (1.5 ns at tt). A pulse of a few hundred ps cannot be formed at GATE from inputs of that slew, because each ramp must end before its input switches back. A calibration run therefore places every edge alone, measures the slews and driver delays at the latch pins, reads the Liberty at those slews and works out the time between the two edges of each input. Where a ramp does not fit, the slew is set to 0.9 of the shortest such time and the calibration is run again, and where the two edges' delays alone differ by more than that time, the slew is divided by 4 instead. After 5 calibration runs without a fit the bench fails. A note gives the slew taken, and driver_slew_ps prints it.

The calibration run places D's edges before GATE rises, so D's delay and slew are those of its driver with GATE low, which are also what static timing takes from the pin's capacitance. In a write while GATE is high, the open latch ties D to the storage nodes and their load, and D then crosses 50 % later than its placement, or not at all. The bench prints a note for every crossing of D or D_N that lies more than 0.5 ps from its placement. GATE's load does not change in this way, so GATE's edges are moved by how far they missed in the last run until both lie within 0.5 ps of their targets, within 5 runs.

## Margin

For each data value a bisection moves the new edge of D and D_N, keeping their return edge, and finds the greatest shift at which the write still lands. It runs in a .control loop limited to 24 steps and stops at a bracket of 1 ps. Where the write at the Liberty's figures lands, the bracket runs from it to the shift at which the new edge meets the return edge, which must fail. Where it fails, the bracket runs from a data edge at least 2 ns before GATE rises, which must land, to it. The margin is the shift, positive where the data edge may come later than the Liberty's setup and negative where it must come earlier. Where the earliest end of the bracket loses the write as well, the pulse width or the hold alone loses it, and that value has no margin. A negative hold, for example, returns D before GATE falls, and no earlier data edge saves a write that this return undoes. A bracket whose far end lands like a nominal write that lands, a search end that no step shows, or a search that runs out of steps, is an error.

## Running

Under signoff it is the command bench `write` of signoff/uxret_hv.toml, run at tt_025C_3v30 and ss_100C_3v30:

    signoff sim signoff/uxret_hv.toml write --corner tt_025C_3v30

It then takes the corner, supply and temperature from signoff's environment, includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and works in $SIGNOFF_DIR. Outside signoff it takes one of the corners of char/library.tcl, and optionally a Liberty:

    tclsh benches/write/write.tcl --corner fs_025C_3v30 --liberty build/lib/uxret_hv__fs_025C_3v30.lib

`make corners` runs it so at ff_n40C_3v30, sf_025C_3v30 and fs_025C_3v30 on the Liberty that it builds for each, keeps each report in build/write/CORNER.txt and fails where a write is lost.

It is run from the project's root. Each ngspice run has its own folder and one thread, with seed 1.

| input | path |
| --- | --- |
| Liberty | lib/uxret_hv__CORNER.lib, or the --liberty path |
| latch netlist | $SIGNOFF_NETLIST under signoff, else build/extracted/uxret_hv__dicelatch_1.spice |
| driver netlist | build/extracted/uxret_hv__inv_1.spice |
| models | $SIGNOFF_HEADER under signoff, else the kit's libs.tech/combined section of the corner's process |

| output | contents |
| --- | --- |
| RUN/calibration_N/ | deck.sp and ngspice.out of each calibration run |
| RUN/place_N/ | the same for each run that places GATE |
| RUN/write/ | the same for the last run, with the searches |

RUN is $SIGNOFF_DIR under signoff and build/write/CORNER/ outside it.

## Results

Every figure is printed as `NAME = VALUE`, which signoff reads as write.NAME, and notes start with `note:`. A separate run, RUN/through/, writes 1 through the drivers with GATE held high for the delay figures. In the names, V is the data value written (1 or 0).

| figure | meaning |
| --- | --- |
| fails | writes at the Liberty's figures that did not land, 0 to 2 |
| margin_ps | the lesser of the two margins |
| margin_V_ps | the margin of the write of V |
| delay_ps | D's driver input to Q in a write of 1 with GATE held high |
| liberty_delay_ps | the same as static timing sums it: the driver's cell_rise at the latch's D capacitance, then the latch's D to Q cell_rise at the driver's rise_transition and the load on Q |
| delay_ratio | delay_ps over liberty_delay_ps |
| setup_V_ps, hold_V_ps, pulse_V_ps | the Liberty's figures read at the measured slews |
| slew_gate_rise_V_ps, slew_gate_fall_V_ps | GATE's slews at its pin |
| slew_data_new_V_ps, slew_data_return_V_ps | D's slews at its pin, to the new level and back |
| slew_data_n_new_V_ps | D_N's slew at its pin, to its new level |
| driver_slew_ps | the slew of the driver inputs |
| load_q_pf, load_q_n_pf | the loads on Q and Q_N |

| exit status | meaning |
| --- | --- |
| 0 | every run finished and was read |
| 1 | an input is missing or garbled, ngspice failed, a transient stopped short, a measure failed, a write did not start from the opposite state, GATE could not be placed, or a search failed; the figures found so far are printed first |

Where the earliest data edge of the bracket loses the write too, the pulse width or the hold alone loses it. The margin of that value is then not printed, a note says why, and margin_ps is left out.
| 2 | an argument was not understood |

Transients take a greatest time step of 5.3 ps. One that stops short of its end is run again, up to 3 runs in all, each with 0.83 times the last greatest step, because ngspice can stop with its time step too small where it lands a rounding error before the corner of a source ramp. tests/write.test holds the bench's own tests, which run without ngspice.
