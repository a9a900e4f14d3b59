# The constraints of sdf_cellx.sdc in ps, the time unit of sdf_tables_ps.lib
create_clock -name clk -period 10000 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 300 [get_ports clk]
set_input_transition 1500 [get_ports d]
set_load 0.03 [get_ports q]
