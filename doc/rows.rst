The two rows compared
=====================

The same three cells are characterised on both rows, so the cost of the thick-oxide row can be read from their Liberty. uxret_hd's cells use nfet_01v8 and pfet_01v8_hvt at 1.8 V on the 2.72 um row, and uxret_hv's the 5 V devices, nfet_g5v0d10v5 and pfet_g5v0d10v5 with 0.5 um gates, at 3.3 V on the 4.07 um row. The figures below are read from lib/uxret_hd__tt_025C_1v80.lib and lib/uxret_hv__tt_025C_3v30.lib as committed at c6e9db2, at input slew 0.1 ns and load 5 fF as the Verilog delays are, and interpolated between table points.

.. list-table::
   :header-rows: 1

   * - figure
     - uxret_hd__inv_1
     - uxret_hv__inv_1
     - uxret_hd__maj3_1
     - uxret_hv__maj3_1
   * - area (um2)
     - 3.7536
     - 5.8608
     - 11.2608
     - 25.3968
   * - capacitance of A (fF)
     - 2.44
     - 3.30
     - 5.16
     - 7.08
   * - delay from A, rise and fall (ps)
     - 99.9, 56.8
     - 123.9, 89.2
     - 161.5, 242.0
     - 298.0, 375.9
   * - energy from A, rise plus fall (fJ)
     - 5.90
     - 23.81
     - 33.22
     - 139.00
   * - leakage, mean of the states (pW)
     - 4.70
     - 16.58
     - 16.45
     - 57.13

At the same load the thick-oxide inverter is 24 % slower rising and 57 % slower falling, and maj3_1 is 1.55 to 1.85 times slower. The energy of a cycle is about four times larger, a little more than the ratio of the squared supplies, 3.4. The area grows by a factor of 1.56 for inv_1 and 2.26 for maj3_1.
