current_design wake_sequencer

# CLOCKS
# 2.45 MHz bench clock. The kit's clock gate passes it to the gated flops and to the
# clk_gated port, which clocks the phase generator outside, so clk_gated is a forwarded clock.
set period 408.163
create_clock -name clk -period $period [get_ports clk]
create_generated_clock -name clk_gated -source [get_ports clk] -divide_by 1 [get_ports clk_gated]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every port sees a buf_2 and 50 fF of wiring between blocks.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.053 [all_outputs]

# COMPARATOR DECISION
# y is latched as p1 falls, a few ns after the falling edge of clk_gated at the phase
# generator, and is sampled by the next rising edge of the gated clock.
set_input_delay -clock clk_gated -clock_fall -max [expr 0.25 * $period] [get_ports y]
set_input_delay -clock clk_gated -clock_fall -min 0.0 [get_ports y]

# POWER-DOWN
# pd is asynchronous to clk. It clears every register at once and its release is
# synchronised, or reaches flops whose gated clock is still stopped.
set_max_delay -ignore_clock_latency 20.0 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# OUTPUTS
# Every output is budgeted against clk at the macro's pins. int_reset is not timed against
# clk_gated, whose port buffer would turn a skew of a few hundred ps into a hold repair.
set outputs [get_ports {bias_en int_reset ready bitstream}]
set_output_delay -clock clk -max [expr 0.25 * $period] $outputs
set_output_delay -clock clk -min 0.0 $outputs
