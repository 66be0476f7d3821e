create_clock -name clock -period 5.0 [get_ports clk]
