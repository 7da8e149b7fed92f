# CLOCK INVERTER
# The flow clones the clk_n inverter next to every load, which puts the whole clock tree on clk
# and its five copies. One inverter drives the five gates, so it is kept whole.
set clock_inverter [get_cells -of_objects [get_pins -of_objects [get_nets clk_n] -filter "direction == output"]]
set_dont_touch $clock_inverter

# CLOCK NETS
# No clock net drives more than eight loads, so each is left to the router without tree buffers.
# The buffers cost more than half of the controller's power.
set clock_nets {}
foreach net [get_nets {clk clk_n sync_clock flag_clock quarter_clock* group_clock*}] {
  lappend clock_nets [get_full_name $net]
}
set_cts_config -skip_nets $clock_nets
