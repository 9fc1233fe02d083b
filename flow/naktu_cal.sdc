# naktu_cal at the 100 MHz bench clock

# ORFS reads clk_period by name for the synthesis target, so the name stays.
set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Outputs drive the trim DAC switches and the limiter and c2c enables, about 10 fF each.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Trim loop budget
# trim leaves at one edge and data, the comparator's answer, is sampled at the next. We leave the
# analog chain 6 ns of the cycle and split the rest, 2 ns for the outputs and 2 ns for data in.
set outputs [all_outputs]
set_output_delay -max [expr {$clk_period - 2.0}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# data is asynchronous analog: near the threshold it can change at any time, so there is no hold
# check. A late change is the sampling flop's resolution time, which the cycle covers.
set_input_delay -max [expr {$clk_period - 2.0}] -clock clk [get_ports data]
set_input_delay -min 0.0 -clock clk [get_ports data]
set_false_path -hold -from [get_ports data]

# thr is strapped and steady while en is high, but it is timed as a plain synchronous input.
set_input_delay -max 2.0 -clock clk [get_ports thr*]
set_input_delay -min 0.0 -clock clk [get_ports thr*]

# en and bias_ok are asynchronous and go to synchronisers, the clock park gate and the resets.
# They keep a bound of 2 ns inside the block and no hold or removal check.
set asynchronous [get_ports {en bias_ok}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
