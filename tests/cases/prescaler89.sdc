# 2.5 GHz input; the divided clocks are generated clocks of the chain.
# Each is sourced at the pin that drives its register's clock (the port,
# u23/OUT, ut1/Q), not at the register's own clock pin: this OpenSTA (3.1.0)
# does not return from report_checks when a generated clock is sourced at
# the clock pin of the register that makes it. That is the tool, not our
# Liberty: the kit's sg13g2_dfrbp_1 wired as a toggle does the same
# (docs/characterisation.md, OpenSTA issue parallaxsw/OpenSTA#41).
create_clock -name fin -period 0.4 [get_ports IN]
create_generated_clock -name f23 -source [get_ports IN] -divide_by 2 [get_pins u23/OUT]
create_generated_clock -name fq1 -source [get_pins u23/OUT] -divide_by 2 [get_pins ut1/Q]
create_generated_clock -name fq2 -source [get_pins ut1/Q] -divide_by 2 [get_pins ut2/Q]
set_propagated_clock [all_clocks]
set_input_delay 0.05 -clock fin [get_ports MC]
set_input_transition 0.03 [get_ports {IN MC}]
# 5 fF on the output, as the cells' function and power benches load theirs
# (sim/bench.py CLOAD, char/power.py LOAD); spec/flow.toml [sdc].
set_load 0.005 [all_outputs]
