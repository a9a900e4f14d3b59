# CLK and the load lie in the first interval, D in the last
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.3 [get_ports clk]
set_input_transition 1.5 [get_ports d]
set_load 0.03 [get_ports q]
