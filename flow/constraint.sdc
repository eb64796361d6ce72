# the platform takes synthesis's clock target from a line that sets clk_period
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets count from the registers' mean clock arrival, which is 0 until the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set synchronous [get_ports {rst_n target[*]}]
set_input_delay {*}$outside -max 400.0 $synchronous
set_input_delay {*}$outside -min 0.0 $synchronous
set_output_delay {*}$outside -max 400.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# cal_en and comp_out are asynchronous and reach only the first flop of their synchronisers,
# so they start at the clock with no budget and keep a bound on the wire, with no hold check
set asynchronous [get_ports {cal_en comp_out}]
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous
