# Khomet controller constraints
current_design khomet_ctrl

set clk_period 64.0
create_clock -name clk -period $clk_period [get_ports clk]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each output drives one level shifter, an inv_1 and a 4 um HV gate, and its wire.
set_load 0.03 $outputs

# 5% early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set port_budget [expr {0.2 * $clk_period}]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $port_budget $outputs
set_output_delay {*}$outside -min 0.0 $outputs
