create_clock -name clk -period 2.0 [get_ports clk]
