# Constraints of designs/cells.v
#   No slew or load lies on an index point of the libraries; d3's slew and
#   q2's load lie in the last interval of their axes.
create_clock -name clk -period 20 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.3 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {d1 d2 d3 rst1 rst2 rst3}]
set_input_transition 0.15 [get_ports d1]
set_input_transition 0.8 [get_ports d2]
set_input_transition 2.2 [get_ports d3]
set_input_transition 0.2 [get_ports {rst1 rst2 rst3}]
set_output_delay 0 -clock clk [get_ports {q1 qn1 q2 qn2 q3}]
set_load 0.0137 [get_ports q1]
set_load 0.05 [get_ports qn1]
set_load 0.25 [get_ports q2]
set_load 0.002 [get_ports qn2]
set_load 0.09 [get_ports q3]
