# Register bench

register.tcl simulates one bit of tmr_reg8 as flow/tmr_reg8.v wires it, on the extracted netlists of its cells, and counts the captures that read wrong. The bit is every instance that q[0] reaches back through cell inputs up to the block's ports, which must be exactly clk and d[0]: the three flip-flops of the bit with their inverters, and the voter. The bench reads the wiring from the block's netlist and the pin directions from lef/uxret_hv.lef, so it simulates whatever flow/netlist.tcl writes. A net of the bit that also drives a cell outside it fails the run, except clk, which comes from an ideal source.

Two copies of the bit run side by side in one deck, and only the way d is driven differs.

| copy | d driven by | figure |
| --- | --- | --- |
| driven | one extracted uxret_hv__inv_1, whose input is an ideal source | wrong_bits |
| stiff | an ideal source through 100 ohm | stiff_wrong_bits |

The driven copy is the bit as a block uses it, with d from a cell of the library. The stiff copy is the reference that shows the bench reads a working bit as working.

## Normal operation

clk is shared by both copies. It runs at 50 MHz with 200 ps edges, low for the first 10 ns, so the masters are open from the start and the first rising edge comes at 10 ns. Word k is captured at the rising edge at (k + 0.5) times 20 ns. Each word is put on d 5 ns after the rising edge before its own, while clk is high and the masters are closed, with 200 ps edges. The words are 0 1 0 1 1 0 0 1, so that 0 and 1 are each written over both stored values.

Each word is read 1 ns before the next rising edge, while the slaves hold, on the three flip-flop outputs that the voter reads and on q[0]. A net reads right when it lies within 10 % of the supply of the word's rail. A level in between reads wrong. The transient ends 20 ns after the last rising edge, and a run that stops before it fails.

## Running

Under signoff it is the command bench `register` of signoff/uxret_hv.toml, run at tt_025C_3v30 and ss_100C_3v30 with the netlists of uxret_hv__dicelatch_1, uxret_hv__inv_1 and uxret_hv__maj3_1 in $SIGNOFF_NETLIST:

    signoff sim signoff/uxret_hv.toml register --corner tt_025C_3v30

Outside signoff it takes one of the corners of char/library.tcl, the kit's model section for its process and the netlists in build/extracted that `make lib` writes. --block takes another netlist of tmr_reg8 and --folder another run folder:

    tclsh benches/register/register.tcl --corner ss_100C_3v30

It is run from the project's root. The run has one thread and seed 1, in RUN/bit/, where RUN is $SIGNOFF_DIR under signoff and build/register/CORNER/ outside it.

## Results

Every figure is printed as `NAME = VALUE`, which signoff reads as register.NAME, and each wrong capture gets a `note:` line with its copy, word, net and level.

| figure | meaning |
| --- | --- |
| wrong_bits | captures of the driven copy that read wrong, over every judged net and word |
| stiff_wrong_bits | the same on the stiff copy |
| wrong_NET | the wrong captures of one judged net of the driven copy |
| captured_bits | captures judged on each copy, the judged nets times the words |
| words, clock_period_ns | the words written and the clock period |

| exit status | meaning |
| --- | --- |
| 0 | the run finished and was read |
| 1 | an input is missing or garbled, the bit reaches another port or drives a cell outside it, ngspice failed, a measure failed, or the transient stopped short |
| 2 | an argument was not understood |

tests/register.test holds the bench's own tests, which run without ngspice.
