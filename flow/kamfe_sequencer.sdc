# Tester clock
create_clock -name clock -period 100 [get_ports clock]

# Discriminator hit
# hit clocks the toggle flop that catches it, and comes at any time against the
# tester clock. Both crossings keep a bound instead of clock groups, and no hold
# check: the toggle into its synchroniser a tenth of the clock period, and reset
# into the toggle flop's clear the same after its 20 ns input budget.
create_clock -name hit -period 100 [get_ports hit]
set_max_delay 10 -ignore_clock_latency -from [get_clocks hit] -to [get_clocks clock]
set_max_delay 30 -ignore_clock_latency -from [get_clocks clock] -to [get_clocks hit]
set_false_path -hold -from [get_clocks hit] -to [get_clocks clock]
set_false_path -hold -from [get_clocks clock] -to [get_clocks hit]

# Ports
set inputs  [delete_from_list [all_inputs] [get_ports {clock hit}]]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Tester budgets, 20 % of the period each way
set_input_delay  -clock clock -max 20 $inputs
set_input_delay  -clock clock -min 0  $inputs
set_output_delay -clock clock -max 20 $outputs
set_output_delay -clock clock -min 0  $outputs

# Derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
