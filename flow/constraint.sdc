# sar_cal at 125 MHz on sg13g2_stdcell
current_design sar_cal

# Clock
create_clock -name clk -period 8.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Comparator decision
# The StrongARM fires on the falling edge of clk and its SR latch holds the decision until the
# next falling edge, so cmp is budgeted from the falling edge.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports cmp]

# Enable and reset
# en and rst_n are asynchronous and meet only at the clear of the two-register enable
# synchroniser, whose second stage retimes their release. Their removal checks are dropped, and
# the path to the clear keeps a bound of a quarter period without the clock's latency. The
# synchroniser's output clears the sequencer on clk, so its recovery and removal are timed as
# they stand.
set_input_delay -clock clk 0.0 [get_ports {en rst_n}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# Switch gates
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
