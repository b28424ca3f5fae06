# refosc_cal constraints

current_design refosc_cal

# define the clocks
set ref_period 37.04
set div_period 24.4
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The prescaler output runs free against the reference. window and the returned enable pass
# two-flop synchronisers, the count is read only after the enable has fallen, and clear is
# released while every clk_div flop holds 0, so no path between the domains is timed.
set_clock_groups -name crossing -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div]

# set drivers and loads
set inputs [get_ports {rst_n start}]
set shifted [get_ports {band[*] settle}]
set flags [get_ports {done fail}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.03 $shifted
set_load 0.01 $flags

# derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports from the mean clock arrival once the tree is built. start and rst_n come
# from a clk_ref register elsewhere on the chip and done and fail go to one, while the level
# shifters of band and settle get a third of the period.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max [expr {0.3 * $ref_period}] $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr {0.3 * $ref_period}] $flags
set_output_delay {*}$outside -min 0.0 $flags
set_output_delay {*}$outside -max [expr {0.33 * $ref_period}] $shifted
set_output_delay {*}$outside -min 0.0 $shifted
