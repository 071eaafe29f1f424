# jasmine_seq4: four sequencers on one 1 MHz clock, outputs to four channels' level shifters
current_design jasmine_seq4

# The platform takes the synthesis period from clk_period.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# Each start clocks its channel's edge flag (start_flag), whose toggle is
# synchronised into clk's domain by start_sync, so each is a clock of its own,
# asynchronous to clk and to the others. Both crossings of every channel keep
# the 10 ns bound of jasmine_seq and lose their hold checks.
set start_clocks {}
foreach k {0 1 2 3} {
  create_clock -name start$k -period $clk_period [get_ports "start\[$k\]"]
  lappend start_clocks start$k
}
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks $start_clocks] -to [get_pins {*start_sync[0]*/D}]
set_false_path -hold -from [get_clocks $start_clocks] -to [get_clocks clk]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk] -to [get_pins {*start_flag*/RESET_B}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks $start_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Inputs
# rst_n and every range_in are synchronised (rst_sync, range_sync) and have
# 10 ns to the first stage, with no hold or removal check.
set async_inputs [get_ports {rst_n range_in[*]}]
set_input_delay -clock clk [expr {$clk_period - 10.0}] $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# Each follows the clock edge within 10 ns, as in jasmine_seq.
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
