# 2.5 GHz input; each divider output is a generated clock.
create_clock -name fin -period 0.4 [get_ports IN]
create_generated_clock -name f23 -source [get_pins u23/IN] -divide_by 2 [get_pins u23/OUT]
create_generated_clock -name q1 -source [get_pins ut1/CLK] -divide_by 2 [get_pins ut1/Q]
create_generated_clock -name q2 -source [get_pins ut2/CLK] -divide_by 2 [get_pins ut2/Q]
set_input_delay 0.05 -clock fin [get_ports MC]
set_input_transition 0.03 [get_ports {IN MC}]
set_load 0.01 [get_ports OUT]
set_output_delay 0 -clock fin [get_ports OUT]
