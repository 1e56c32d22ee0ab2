# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]

# Jitter and margin
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set tester_inputs [get_ports {rst_n code[*] cal_start test_go test_a[*] test_b[*]}]
set driver_outputs [get_ports {on[*] sel_a[*] sel_b[*]}]
set tester_outputs [get_ports {cal_busy test_done test_first test_second}]

# DRIVE AND LOAD
# 20 fF stands for a latch driver's input, the clock_buffer latch or the
# comparator's clock input, each with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# INPUTS
# The code source and the tester launch at the falling clk edge, as in the
# benches: up to 1 ns for their delay and ramp, at least 0.3 ns.
set_input_delay -clock clk -clock_fall -max 1.0 $tester_inputs
set_input_delay -clock clk -clock_fall -min 0.3 $tester_inputs

# q is the comparator's latched decision. It can settle at any phase of clk,
# up to 30 ns after the deciding comp_clk edge (the comparator_resolve row),
# and is used three cycles after that edge, so it has no hold check and only
# its 2 ns wire to the input register is bounded.
set_input_delay -clock clk 0.0 [get_ports q]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports q]
set_false_path -hold -from [get_ports q]

# OUTPUTS
# The latch drivers capture at the falling edge, so the logic has half a
# period of setup before that edge and half a period of hold after it.
set_output_delay -clock clk -clock_fall -max 0.0 $driver_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $driver_outputs

# The clock_buffer latch closes at the rising edge. The clock_gate bench
# passes clk_en ramps of 0.2 ns that end 0.1 ns before that edge or start
# 0.1 ns after it.
set_output_delay -clock clk -max 0.3 [get_ports clk_en]
set_output_delay -clock clk -min -0.1 [get_ports clk_en]

# comp_clk starts a comparator decision, and a late edge eats into the 30 ns
# before q is read, so it is held to half a period.
set_output_delay -clock clk -max 5.0 [get_ports comp_clk]
set_output_delay -clock clk -min 0.0 [get_ports comp_clk]

# The tester samples its outputs at the next rising edge with 2 ns of setup.
set_output_delay -clock clk -max 2.0 $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs
