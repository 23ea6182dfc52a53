current_design guimon_ctrl

create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# analog side, estimates
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
set_load 0.10 [get_ports fclk]
set_load 0.05 [get_ports {smp smp_b}]

# comparator outputs
# a decision is out 11.25 ns after the falling edge that fires its comparator (clock within
# 6.25 ns, decision within 5 ns at the slow corner) and is captured at the next rising edge
set comparators [get_ports {cmp_c q1 q2 q3 q4 q5 q6 q7}]
set_input_delay -clock clk -clock_fall -max 11.25 $comparators
set_input_delay -clock clk -clock_fall -min 0.0 $comparators

# asynchronous pins, each behind a two-flop synchroniser
# range_hi must reach its first flop within 10 ns to leave the flop most of a cycle to resolve.
# in reset it drives range_sw directly, with no relation to clk
set_input_delay -clock clk 0.0 [get_ports {rst_n range_hi}]
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports range_hi] -to [get_ports range_sw]
set_false_path -hold -from [get_ports range_hi]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports range_hi]

# outputs
# outputs are launched by registers on both clock edges (cclk, fclk and fwin by one of each).
# each must settle within 6.25 ns of its launching edge so that a comparator fired at the next
# edge sees at least 25 ns of settling, and with a delay on both edges the next opposite edge binds
set outputs [all_outputs]
set_output_delay -clock clk -max 25.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -max 25.0 -add_delay $outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $outputs
