current_design calib_fsm

# CLOCK
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# The outputs drive the kit buffers ahead of lvl_up, and the inputs come from
# the same buffers behind lvl_dn.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# OUTPUTS
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# Every input but clk is asynchronous to clk. Each is given a zero input
# delay, so that every port has a clock, and the exceptions below then bound
# the path from the pin itself.
set async_inputs [get_ports {flag rst_n pd cal_start force_en force_code* tp_req}]
set_input_delay -clock clk 0.0 $async_inputs

# flag and the slow-control inputs change at any time, so only their first
# synchroniser stage sees them. Each path keeps a bound of a fifth of the
# period and has no hold check.
set_max_delay -ignore_clock_latency [expr {0.2 * $clk_period}] -from [get_ports {flag cal_start force_en force_code* tp_req}]
set_false_path -hold -from [get_ports {flag cal_start force_en force_code* tp_req}]

# rst_n is released asynchronously to clk. Of the FSM's registers, the first
# edge after the release changes count[0] alone (HOLD - 1 is odd), so one that
# leaves reset a cycle late at most lengthens ST_HOLD by a cycle. The release
# keeps the same bound as flag and has no removal check.
set_max_delay -ignore_clock_latency [expr {0.2 * $clk_period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# pd asserts the reset of its two synchroniser flops, and through them of
# every register, asynchronously. Its release is seen by the first flop only,
# and the second flop's release of the other registers is timed as a normal
# recovery path. pd keeps the same bound as rst_n.
set_max_delay -ignore_clock_latency [expr {0.2 * $clk_period}] -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
