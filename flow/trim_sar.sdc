source /opt/signoff/sdc.tcl

# CLOCK
# trim_clk, 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
# a buf_4 drives every input; code and settle go to the DAC switches, done to the chip
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
set outside [at_mean_arrival clk]
set chip_inputs [get_ports {enable override_en override_code[*]}]

# enable and the override pins come from registers of the chip on trim_clk: 20% of the period
set_input_delay {*}$outside -max 4.0 $chip_inputs
set_input_delay {*}$outside -min 0.1 $chip_inputs

# The StrongARM evaluates on the falling edge and its SR latch drives comp,
# so comp counts from the falling edge, with 4 ns for a slow decision.
set_input_delay {*}$outside -clock_fall -max 4.0 [get_ports comp]
set_input_delay {*}$outside -clock_fall -min 0.1 [get_ports comp]

set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n is released without a synchroniser: its release must reach every
# register within half a period, and it has no hold or removal check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10.0
set_false_path -hold -from [get_ports rst_n]
