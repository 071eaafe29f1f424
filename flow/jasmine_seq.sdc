# jasmine_seq: 1 MHz clock, outputs to the channel's level shifters
current_design jasmine_seq

# The platform takes the synthesis period from clk_period.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# start clocks its own edge flag (start_flag), whose toggle is synchronised
# into clk's domain by start_sync. We time it as a clock of the same period,
# asynchronous to clk. Both crossings keep a 10 ns bound and lose their hold
# checks: the flag into the synchroniser's first stage, and the internal reset
# (rst_sync) into the flag's clear. The clear is released during the short,
# when every start is refused.
create_clock -name start -period $clk_period [get_ports start]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks start] -to [get_pins {start_sync[0]*/D}]
set_false_path -hold -from [get_clocks start] -to [get_clocks clk]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk] -to [get_pins {start_flag*/RESET_B}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks start]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
# Each output drives one level shifter (about 10 fF of gate and source) and
# its wire into the channel.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Inputs
# rst_n and range_in have no fixed phase to clk and are synchronised
# (rst_sync, range_sync). Their paths to the first stage are held under
# 10 ns, and their hold and removal checks are cut.
set async_inputs [get_ports {rst_n range_in}]
set_input_delay -clock clk [expr {$clk_period - 10.0}] $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# The bridge hands over between its switches within a few tens of ns, so
# every output must follow the clock edge within 10 ns. The level shifters
# have the rest of the period.
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
