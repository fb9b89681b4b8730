# 2.5 GHz input. The divided clocks (u23/OUT, ut1/Q) are not declared as
# generated clocks: this OpenSTA does not return when the three generated
# clocks of this chain are declared (seen here, left for a later issue).
create_clock -name fin -period 0.4 [get_ports IN]
set_input_delay 0.05 -clock fin [get_ports MC]
set_input_transition 0.03 [get_ports {IN MC}]
