current_design cal_sar

# CLOCK
# The clock's duty may be as low as 45%, which is the tighter case for the falling-edge chop
# register.
set clk_period 100.0
create_clock -name clk -period $clk_period -waveform {0 45} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT BUDGETS
# The comparator decides shortly after the strobe, which is timed from the rising clock edge.
# The trim outputs feed bank switches that settle over a whole period.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 40.0 [get_ports {cmp rst_n}]
set_input_delay {*}$outside -min 2.0 [get_ports {cmp rst_n}]
set_output_delay {*}$outside -max 30.0 [all_outputs]
set_output_delay {*}$outside -min 1.0 [all_outputs]

# RESET RELEASE
# rst_n rises at any time and passes the two-stage synchroniser, so its removal check is not
# a real constraint. Its recovery keeps the bound above.
set_false_path -hold -from [get_ports rst_n]
