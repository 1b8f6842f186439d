# ==============================================================================
# cal_sar.sdc   Timing constraints of the calibration logic
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Port delays count from the mean clock arrival at the registers once the
# tree is built, and from the clock port before that.
set outside [at_mean_arrival clk]

# comp follows the strobe edge by at most 50 ns, the comparator's clock-to-q
# limit, and is sampled one clock later. 60 ns leaves room for the strobe's
# own output path.
set_input_delay  {*}$outside -max 60 [get_ports comp]
set_input_delay  {*}$outside -min 0  [get_ports comp]

# start is asynchronous, so this budget only bounds its path into the
# synchroniser's first stage.
set_input_delay  {*}$outside -max 20 [get_ports start]
set_input_delay  {*}$outside -min 0  [get_ports start]

set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0  [all_outputs]
