source /opt/signoff/sdc.tcl

# CLOCK
# trim_clk, 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
# a buf_4 drives every input; dac and settle go to the DAC switches, code and done to the chip
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
set outside [at_mean_arrival clk]
set chip_inputs [get_ports {override_code[*]}]

# override_code comes from registers of the chip on trim_clk: 20% of the period.
# It is not sampled, and passes through the override mux to dac.
set_input_delay {*}$outside -max 4.0 $chip_inputs
set_input_delay {*}$outside -min 0.1 $chip_inputs

# The StrongARM evaluates on the falling edge and its SR latch drives comp,
# so comp counts from the falling edge. The latest arrival is the latch's
# decision at slow_cold with 0.5 uV at its input, 8.47 ns. A smaller input
# decides later still, and below about 0.05 uV not before the rising edge,
# where comp reads low and the bit is kept.
set_input_delay {*}$outside -clock_fall -max 8.5 [get_ports comp]
set_input_delay {*}$outside -clock_fall -min 0.1 [get_ports comp]

set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n clears only the reset synchroniser and the two input synchronisers,
# and enable and override_en drive only the first flop of their synchronisers,
# so none of them has a timing relation to the clock and hold does not apply.
# Their wires still get a bound, with the recovery time included for rst_n:
# 2 ns, a tenth of the period. The three synchronisers then see an edge at a
# pin within 2 ns of each other, and the edge counts of the trim sequence hold
# for a pin edge that leads the rising edge at the flops by more than that.
# The synchronised reset that clears the other registers comes from a
# register on clk and is timed by the ordinary recovery and removal checks.
set asynchronous_inputs [get_ports {rst_n enable override_en}]
set_max_delay -ignore_clock_latency -from $asynchronous_inputs 2.0
set_false_path -hold -from $asynchronous_inputs
