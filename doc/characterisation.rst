Characterisation
================

The characteriser in char/ writes the Liberty of the combinational cells and the DICE latch of both libraries, and the Verilog models that carry their delays. It is Tcl, and it drives ngspice in batch mode. Each cell at each corner gets one deck that holds every leakage state and every point of every table, so the kit's models load once for the cell. The deck simulates the netlist that ``signoff extract`` writes to build/extracted, because that is the netlist that signoff's arcs check simulates again.

Cells, corners and table points are given once, in ``char/library.tcl``. The Makefile reads its cell and corner lists from there.

.. list-table::
   :header-rows: 1

   * - library
     - cells
     - corners
     - Liberty
     - Verilog
   * - uxret_hd
     - inv_1, conb_1, maj3_1, dicelatch_1
     - tt_025C_1v80, ss_100C_1v60
     - lib/uxret_hd__CORNER.lib
     - verilog/uxret_hd.v
   * - uxret_hv
     - inv_1, conb_1, maj3_1, dicelatch_1
     - tt_025C_3v30, ss_100C_3v30, and ff_n40C_3v30, sf_025C_3v30, fs_025C_3v30 by make corners
     - lib/uxret_hv__CORNER.lib
     - verilog/uxret_hv.v
   * - kitref
     - sky130_fd_sc_hd__inv_1, inv_4, buf_2, maj3_1
     - tt_025C_1v80, ss_100C_1v60
     - build/lib/kitref__CORNER.lib
     - none

tap_1 and fill_1 have no Liberty entry, as in the kit's Liberty. Their Verilog models are in the library's Verilog all the same.

Commands
--------

``make lib`` extracts the netlists, characterises every cell of the three libraries at every corner of CI, and merges each library's cells at a corner into one Liberty file. ``make corners`` does the same for uxret_hv at ff_n40C_3v30, sf_025C_3v30 and fs_025C_3v30, writing build/lib/uxret_hv__CORNER.lib, and runs the DICE latch's write bench at each of them. These corners take the slews, loads and holds of tt. CI does not run ``make corners``. ``make lib CELL=NAME`` characterises one cell of uxret_hd and uxret_hv at their corners and merges nothing. ``make update-views`` copies the built Liberty and Verilog of uxret_hd and uxret_hv into lib/ and verilog/, and signoff's rebuilt check holds the committed files equal to the built ones. CI runs ``make -j lib`` on every core.

Each cell's run folder is build/lib/run/LIBRARY/CORNER/CELL, which keeps the deck and the ngspice output. A run that fails stops ``make lib`` with the library, cell, corner and cause, and leaves no cell group behind. A missing netlist, an unknown corner, an ngspice error or a non-zero exit, a measure that did not trigger, a value that is not a finite number and an output cut short before its last line all fail this way. The merge fails on a cell group file that holds no cell group, or one that is not closed, and writes no Liberty then.

Tables
------

Every table is indexed by input slew and output load. The slews run geometrically from 10 ps to 1.5 ns at tt and to 5 ns at ss, 7 points, as the kit's own tables run. The loads run geometrically from 0.5 fF to a greatest load for each cell and corner, 7 points. A cell may have more points where its tables bend sharply. The greatest loads of uxret_hd are those of the kit's inv_1 and maj3_1, which have the same output devices. Those of uxret_hv were chosen so that the rising output slew at the greatest input slew and load is 1.5 ns for inv_1 and 1.3 ns for maj3_1 at tt, as the kit's inv_1 reaches 1.5 ns at its own greatest load. The DICE latch drives Q and Q_N from its storage nodes through 0.42 um pull-ups, so its greatest load is the one at which Q rises in the corner's greatest slew (1.5 ns at tt, 5 ns at ss) while it follows D, in a trial during development.

.. list-table::
   :header-rows: 1

   * - cell
     - greatest load at tt
     - greatest load at ss
     - points
   * - uxret_hd__inv_1, kit inv_1
     - 181.284 fF
     - 409.708 fF
     - 7
   * - uxret_hd__maj3_1, kit maj3_1
     - 155.65 fF
     - 331.126 fF
     - 7
   * - uxret_hv__inv_1
     - 85 fF
     - 190 fF
     - 7
   * - uxret_hv__maj3_1
     - 73 fF
     - 163 fF
     - 7
   * - kit inv_4
     - 563.059 fF
     - 1216.9 fF
     - 13
   * - kit buf_2
     - 315.867 fF
     - 669.871 fF
     - 7
   * - uxret_hd__dicelatch_1
     - 74 fF
     - 154 fF
     - 7
   * - uxret_hv__dicelatch_1
     - 50 fF
     - 133 fF
     - 7

Each table point is one transient. The input is a straight ramp between the rails, whose 20 to 80 % time is the table's input slew, so the whole ramp takes the slew divided by 0.6. The input rises, is held, then falls, and each edge starts from settled inputs. The hold after each ramp runs from 1 ns at the least load to 4 ns (tt) or 8 ns (ss) at the greatest. Where the output has not come within 1 % of the supply of its rail by the end of a hold, the deck runs the point again with the hold doubled, four runs at most, and then reports the point as unsettled, which fails the cell. The greatest time step grows from 2 ps at the least load to 20 ps at the greatest, plus 1/200 of the ramp, and is never more than a fifth of the ramp. In a trial run during development, not part of CI, these steps moved no delay or slew of uxret_hv__inv_1 at tt by more than 1.7 ps or 0.7 %, whichever is larger, and no internal energy by more than 0.9 fJ, against steps of at most 0.5 ps.

Definitions
-----------

The figures follow the definitions of signoff's arcs check, so that it can compare them.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input at 50 % of the supply to output at 50 %
   * - slew
     - output from 20 % to 80 % of the supply, with no derating
   * - side state
     - every state of the other inputs in which the input switches the output. Each table point takes the state with the slower delay, and that state's slew and energy.
   * - pin capacitance
     - charge drawn from the input's source over its rising edge and until the output settles, divided by the supply (rise_capacitance), and the same over the falling edge (fall_capacitance), at the table's middle point and the larger over side states. The capacitance is their mean.
   * - leakage
     - supply current times supply in each input state at DC, in nW. cell_leakage_power is the mean of the states.
   * - internal energy
     - supply energy over the edge's window, less leakage over the window and, on a rising output, the energy the supply gave the load (load times supply times the level reached), in pJ. rise_power and fall_power add up to the cell's energy for one cycle.
   * - area
     - LEF width times the row height, 2.72 or 4.07 um

An arc whose sense is not the same in every side state is refused, because no cell needs one yet. The Liberty header gives the 50 % delay thresholds, the 20 and 80 % slew thresholds and a slew derate of 1, and a comment in it names the straight-ramp driver.

The DICE latch
--------------

The DICE latch is written as a Liberty latch group ("IQ", "IQ_N") with enable GATE and data D. D_N is the complement of D and switches with it, with the same ramp, because signoff drives the two as a legal pair (``legal = "D ^ D_N"``). D and D_N must each be driven by a driver of its own, and never from a net that carries a D or D_N pin, because while GATE is high a storage node holds that net near the stored level. The cell group holds these timing groups.

.. list-table::
   :header-rows: 1

   * - pin
     - timing group
     - related pin
     - indexes
   * - Q
     - combinational, positive unate
     - D
     - D slew, load on Q
   * - Q
     - rising_edge
     - GATE
     - GATE slew, load on Q
   * - Q_N
     - combinational, positive unate
     - D_N
     - D_N slew, load on Q_N
   * - Q_N
     - rising_edge
     - GATE
     - GATE slew, load on Q_N
   * - D
     - setup_falling, hold_falling
     - GATE, with related_output_pin Q
     - GATE slew, D slew, load on Q
   * - D_N
     - setup_falling, hold_falling
     - GATE, with related_output_pin Q_N
     - GATE slew, D_N slew, load on Q_N
   * - GATE
     - min_pulse_width, high
     - GATE, with related_output_pin Q
     - GATE slew, load on Q

The delay tables have the 7 by 7 grid of the combinational cells. For the D to Q arcs GATE stays high and the other output carries the least load. For the GATE arcs GATE falls, D moves while GATE is low, and GATE rises 1 ns later. The delay runs from that rise. The move of D couples into the storage nodes through the access devices, and a node that has not recovered when GATE rises gives a short delay. In a trial during development with 0.2 ns between the move and the rise, Q_N fell 10 ps earlier at ss than in signoff's own run of that point.

The constraint tables have 3 points on each index. The slews are 10 ps, their geometric middle and the corner's greatest, and the loads are 0.5 fF, their geometric middle and the cell's greatest. Both outputs carry the table's load, as in signoff's check of the constraints.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - setup
     - the least time from D's 50 % crossing to GATE's falling 50 % crossing at which Q and Q_N each cross 50 % no more than 10 % later than with GATE held high, and end within 10 % of the supply of their new rails. The rise_constraint of D is the write of 1, and its fall_constraint the write of 0.
   * - hold
     - the least time from GATE's falling 50 % crossing to D's 50 % crossing at which Q and Q_N end at the stored value and neither moves more than 10 % of the supply beyond its move when D changes 0.3 ns after GATE has fallen. The rise_constraint of D keeps a stored 0.
   * - pulse width
     - the least time that GATE is high, 50 % to 50 %, at which Q and Q_N cross 50 % no more than 10 % later after GATE's rise than with GATE left high, and end at the written value. It is never less than GATE's whole ramp, and it is the greater of writing 0 and writing 1.
   * - pin capacitance
     - at the least slew and load, the greater of the charge with the latch enabled (from the D to Q runs) and with it holding (a run with GATE low)
   * - leakage
     - the power of every source at the end of a 20 ns run that writes each of six states (D, GATE and the stored value), because D and D_N carry current while the latch is enabled

The 10 % push-out lies between the first push-out of the delay and the loss of the value, where signoff's check accepts a limit. Each constraint is a bisection of at most 30 steps that stops when its bracket is narrower than 1 ps. Before the loop the condition must fail at the bottom of the bracket and hold at its top, or the run fails. For setup the bottom puts D after GATE has fallen and the top puts Q's crossing before GATE starts to fall. For hold the bottom writes the new value long before GATE falls. The pulse width's bottom is GATE's whole ramp, which is the answer where the write succeeds there.

Each setup grows with GATE's slew, because the access device weakens as soon as GATE starts to fall. For uxret_hv at tt, with D at 10 ps and 0.5 fF, the write of 1 needs 139, 203 and 1220 ps at GATE slews of 10 ps, 122 ps and 1.5 ns, in the same CI run. The kit's dlxtp_1 buffers its enable, and its setup falls as the enable slows.

Q and Q_N are the storage nodes, so their load slows every write. The table gives setup at the least and the greatest load, at GATE and D slews of 10 ps, from ``make lib`` in CI on a clean clone of commit 6fdd543.

.. list-table::
   :header-rows: 1

   * - library
     - corner
     - write of 1, 0.5 fF
     - write of 1, greatest load
     - write of 0, 0.5 fF
     - write of 0, greatest load
   * - uxret_hd
     - tt_025C_1v80
     - 63.4 ps
     - 433.6 ps
     - 70.4 ps
     - 614.2 ps
   * - uxret_hd
     - ss_100C_1v60
     - 103.7 ps
     - 1139.8 ps
     - 116.3 ps
     - 1867.9 ps
   * - uxret_hv
     - tt_025C_3v30
     - 139.1 ps
     - 644.5 ps
     - 144.0 ps
     - 886.5 ps
   * - uxret_hv
     - ss_100C_3v30
     - 179.1 ps
     - 1891.3 ps
     - 186.0 ps
     - 2472.9 ps

Setup moves by a factor of 4.6 to 16 over the load, far past 5 % or 2 ps, so every constraint table is indexed by the load of its related output (related_out_total_output_net_capacitance). OpenSTA 3.1.0 reads these tables without a warning in signoff's liberty check. In a trial during development, its report_dcalc looked up a made-up table at 0.5 fF and 85 fF on the output and gave its two values. Static timing takes the load of the related output only, Q for D and Q_N for D_N. Setup grows and hold shrinks with either load, so the larger of the two checks of one write is at least the constraint of the two loads together. The pulse width takes Q's load only, so a Q_N loaded more heavily than Q is not covered by it.

With the latch enabled, D draws more charge from a slower edge and a heavier load, because the storage node fights its driver for longer. For uxret_hv at tt, D draws 10.8 fF rising at 10 ps and 0.5 fF and 19.9 fF at 122 ps and 5 fF, in the same CI run. The Liberty gives the first, so static timing sees the lighter load on D's driver. The write bench drives D and D_N through uxret_hv__inv_1 and checks the write that results.

Both outputs switch on every write, so the Q and Q_N arcs of one event each carry the whole energy of the event, as signoff's energy check measures it. A power analysis that adds both counts it twice.

The write bench
---------------

benches/write drives uxret_hv__dicelatch_1 as a block would, which the characteriser's ideal ramps cannot show. D, D_N and GATE each come from an extracted uxret_hv__inv_1, Q and Q_N each carry the latch's max_capacitance, and GATE's pulse and D's edges are timed from the Liberty's setup, hold and pulse width at the slews that the drivers produce. It shares no deck or measure with the characteriser, and its README gives its method. It is a command bench of signoff/uxret_hv.toml at tt and ss, and ``make corners`` runs it at ff, sf and fs.

.. list-table::
   :header-rows: 1

   * - corner
     - writes lost
     - delay through inv_1
     - delay by static timing
     - ratio
     - setup, 1 and 0
     - pulse width
   * - tt_025C_3v30
     - 2 of 2
     - 1387 ps
     - 885 ps
     - 1.57
     - 738, 880 ps
     - 957 ps
   * - ss_100C_3v30
     - 2 of 2
     - 3814 ps
     - 2326 ps
     - 1.64
     - 2091, 2637 ps
     - 2765 ps
   * - ff_n40C_3v30
     - 2 of 2
     - 1077 ps
     - 680 ps
     - 1.59
     - 576, 695 ps
     - 728 ps
   * - sf_025C_3v30
     - 2 of 2
     - 1356 ps
     - 820 ps
     - 1.65
     - 696, 806 ps
     - 879 ps
   * - fs_025C_3v30
     - 2 of 2
     - 1448 ps
     - 925 ps
     - 1.57
     - 745, 963 ps
     - 1037 ps

The delay through inv_1 runs from D's driver input to Q with GATE held high. Static timing's delay is the driver's cell_rise at the latch's D capacitance plus the latch's D to Q cell_rise at the driver's rise_transition. Every write at the Liberty's limits is lost, and no earlier data edge within the bench's bracket saves it, so the bench gives no margin. While GATE is high the access devices tie D to the storage nodes, and the driver must pull a node against its pull-down and the load on Q. The Liberty's D capacitance and its constraints leave that fight out, because signoff measures them with ideal sources. signoff/pending lists dice_write and dice_write_delay, and Design review, W1, gives the change to the cell that this needs. The figures at tt and ss come from the signoff run in CI on a clean clone of commit 6fdd543, and those at ff, sf and fs from ``make corners`` on commit fff9bda, which changes only a test. ``make corners`` fails there, as it must where a write is lost.

Verilog models
--------------

``char/verilog.tcl`` gathers each cell's own model into the library's Verilog: the source models under cells/ for uxret_hd, and the target models that ``make views`` writes to build/hv/verilog for uxret_hv. The characteriser reads each combinational cell's function from the same model. Each cell with arcs gets a specify block. Its delays are the cell_rise and cell_fall tables of the typical corner at input slew 0.1 ns and load 5 fF, interpolated linearly between the table's points, and a comment in the module says so. The DICE latch's block also holds a ``$setuphold`` against the falling GATE for each edge of D and D_N and a ``$width`` of GATE's high pulse, from its constraint tables at slews of 0.1 ns and an output load of 5 fF. tcltest char-specify reads the fall delay of uxret_hv__inv_1 back from the Liberty by hand and finds it in the Verilog.

Searches
--------

``char::search`` writes a bisection as a .control while loop with a limit on its steps by count. The DICE latch's setup, hold and pulse width use it. It first tries both ends of its bracket. A search whose condition fails at the top or holds at the bottom fails the run, unless the bottom is a floor that may be the answer. A search that runs out of steps before its bracket closes fails the run. tcltest char-search finds the resistance that delays a 1 pF load by 1 ns within 2 ohm of 1 ns / (1 pF ln 2), char-search-limit stops the same search at three steps, char-search-top and char-search-bottom give it a bracket without the answer, and char-search-floor returns the floor.

Checks of the figures
---------------------

signoff's arcs check simulates again one grid point of each table, and any sharp bend, and compares capacitance, three leakage states and each pin's energy. tcltest char-second-simulation holds the energy, rise capacitance and leakage of uxret_hv__inv_1 at tt to a deck of its own, which runs one cycle in a single window with a 1 ps step and loads the models through ``.lib``. It bounds energy to 3 %, capacitance to 2 % and leakage to 1 %.

tests/latch_sweep.test finds the DICE latch's setup for the write of 1 at the first point of its table (GATE and D at 10 ps, 0.5 fF) again by a plain sweep of the data edge in 1 ps steps, with a deck of its own, and holds it within 5 % of the Liberty. The sweep gives 139 ps and the Liberty 139.061 ps. The write bench compares the D to Q delay with the Liberty as a block uses it, through inv_1, and finds it 1.6 times longer (The write bench).

The kit as reference
--------------------

kitref characterises the kit's inv_1, inv_4, buf_2 and maj3_1 on the netlists that ``signoff extract signoff/kitref.toml`` writes from the kit's layout, and signoff's reference check compares the tables with the kit's Liberty. At tt_025C_1v80 the median error of 1656 entries is 4.5 %, within the 10 % bound, and inv_1 is furthest at 9.0 % (signoff run in CI on a clean clone of commit 4db0a09). Its rising output is 25 % slower than the kit's table, and its falling output 4 % faster.

At ss_100C_1v60 the median error is 12.4 %, past the bound, in a signoff run of commit 7dcaed0 changed only to name the ss corner's lib. Every table but inv_1's rising ones is 4 to 21 % faster than the kit's in median, and inv_1 rises 18 % slower. At tt the same tables lie within 11 % of the kit's in median, but for inv_1's rising ones. The characteriser's thresholds, slew derate and ramp are those of the kit's ss header, and signoff's arcs check agreed with the ss tables, so the characteriser simulates what it states. A trial run of inv_1's ss deck with the kit's libs.tech/ngspice models in place of libs.tech/combined left its tables 14 to 27 % from the kit's ss tables in median, so the choice of model files does not explain the gap. The ss corner of signoff/kitref.toml therefore names no lib, and signoff/pending lists it.

The kit's CDL gives both devices of sky130_fd_sc_hd__inv_1 the stress parameters sa = 0.265 um, sb = 0.265 um and sd = 0.28 um, which the kit's SPICE netlist and Magic's extraction leave out. ``make kit-stress`` runs benches/kit_stress/stress.tcl, which simulates the extracted inv_1 without and with them at two points of each corner's grid, its middle and its slowest corner, with the characteriser's own decks. The table gives the medians of the delay and transition figures of both points against the kit's tables, from the run in CI on a clean clone of commit ea1b7f6.

.. list-table::
   :header-rows: 1

   * - corner
     - edge
     - error without stress
     - error with stress
     - effect of the stress
   * - tt_025C_1v80
     - rise
     - +23.7 %
     - +10.3 %
     - -10.8 %
   * - tt_025C_1v80
     - fall
     - -2.8 %
     - +1.7 %
     - +4.2 %
   * - ss_100C_1v60
     - rise
     - +15.9 %
     - +1.9 %
     - -12.0 %
   * - ss_100C_1v60
     - fall
     - -16.5 %
     - -12.0 %
     - +4.9 %

The stress raises the on-current of the p device by 16 to 18 % and lowers that of the n device by 6 to 7 %, so inv_1 rises 11 to 12 % faster and falls 4 to 5 % slower. Each effect is 0.65 to 0.80 of the estimate that takes the delay as inversely proportional to the driving device's on-current, and the bench fails outside 0.5 to 1.0 of it. With the stress, inv_1's rising figures lie within 2.3 % of the kit's at ss and 6.9 to 12.5 % above them at tt, and its falling figures within 2.2 % at tt. At ss its four falling figures stay 11.7 to 12.8 % faster than the kit's table. inv_1's slow rise therefore comes from the missing stress parameters, and the gap at ss from an n device that is slower in the kit's ss tables than the installed models give. The bench covers two of the 49 points of inv_1 and none of the other three kit cells.

The library's own Liberty is of netlists without stress parameters, because that is the netlist that ``signoff extract`` writes and signoff's arcs check simulates. On the kit's inv_1 the parameters move the rising figures by 11 to 12 % and the falling figures by 4 to 5 %. No cell of uxret_hd or uxret_hv was run with stress parameters.

The kit's index grid is coarse for signoff's check between points, which allows 5 % or 2 ps. With 7 points, the check failed on inv_4 at tt, where a fall delay near zero at slow input slews bends sharply, and at ss. inv_4 therefore has 13 points in both indexes, and the check passes on every table. A probe of every cell centre of inv_4 at ss, not part of CI, still found 6 of 144 centres of the cell_fall table past 5 % or 2 ps at input slews above 2 ns and loads below 5 fF, so a table's value between points there is less certain than signoff's single check suggests.

Results
-------

.. list-table::
   :header-rows: 1

   * - item
     - result
   * - signoff arcs, uxret_hd and uxret_hv
     - every table of inv_1, maj3_1 and dicelatch_1 within 5 % or 2 ps of ngspice at both corners, and each setup, hold and pulse width of dicelatch_1 met at its point and disturbed 30 % short of it
   * - signoff liberty and logic, uxret_hd and uxret_hv
     - pass for inv_1, conb_1, maj3_1 and dicelatch_1
   * - signoff reference, kitref
     - 4.5 % median at tt_025C_1v80, with ss_100C_1v60 listed as pending
   * - write bench, uxret_hv
     - both writes lost at every corner, listed as pending (The write bench)
   * - make lib, all three libraries
     - 277 s wall and 1318 CPU-s on 8 cores, in CI on a clean clone of commit 6fdd543, of which the DICE latch takes 178 to 268 s of ngspice a corner

Loading the models through the explicit includes of the kit's section, as ``char::model_lines`` writes them, took 0.44 s where ``.lib`` of sky130.lib.spice took 10.4 s, in two runs of a deck of one nfet_01v8 at tt on commit ea1b7f6. A deck is still written for each cell and corner, because a cell's states and points share one run folder and one ngspice output.
