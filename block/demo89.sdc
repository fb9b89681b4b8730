# Constraints of the demonstrator block demo89 (block/demo89.v), read by
# block/pnr.tcl. The values are spec/flow.toml's (tests/test_flow_spec.py
# compares them): the same input clock, input transition, input delay and
# output load as the prescaler's SDC that OpenSTA times
# (tests/cases/prescaler89.sdc), so the block and the timed prescaler are
# constrained alike.
# 2.5 GHz input; every divided clock is a generated clock, sourced at the pin
# that drives its register's clock (the port IN, the 2/3's OUT, the first
# toggle's Q), not at the register's own clock pin: OpenSTA 3.1.0 does not
# return from report_checks when a generated clock is sourced at the clock
# pin of the register that makes it (docs/characterisation.md).
# block/pnr.tcl reads this file only after it has written the layout and
# reports timing against it (OUT/demo89.timing.rpt): nothing there is
# timing-driven, and read before placement it would change the route.
create_clock -name fin -period 0.4 [get_ports IN]
# plain 8/9 prescaler (instance upl of block/prescaler89.v)
create_generated_clock -name f23 -source [get_ports IN] -divide_by 2 [get_pins upl/u23/OUT]
create_generated_clock -name fq1 -source [get_pins upl/u23/OUT] -divide_by 2 [get_pins upl/ut1/Q]
create_generated_clock -name fq2 -source [get_pins upl/ut1/Q] -divide_by 2 [get_pins upl/ut2/Q]
# triplicated 8/9 prescaler
create_generated_clock -name f23t -source [get_ports IN] -divide_by 2 [get_pins u23t/OUT]
create_generated_clock -name fq1t -source [get_pins u23t/OUT] -divide_by 2 [get_pins ut1t/Q]
create_generated_clock -name fq2t -source [get_pins ut1t/Q] -divide_by 2 [get_pins ut2t/Q]
set_propagated_clock [all_clocks]
set_input_delay 0.05 -clock fin [get_ports MC]
set_input_transition 0.03 [get_ports {IN MC}]
# 5 fF on every output: the load of the cells' function and power benches
# (sim/bench.py CLOAD, char/power.py LOAD).
set_load 0.005 [all_outputs]
