# ==============================================================================
# trim_search.sdc -- clock, port and derate constraints for trim_search
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 5.0 [get_ports clk]

# ------------------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Delays count from the mean clock arrival at the registers, as the macro's
# clock is taken to arrive with them. Before the tree this is the clock itself.
# q is valid from 0.5 ns to 3.8 ns after the clock. The search reads at every
# code, so the upper end is the slowest access, at code 3 at ss_cold, plus
# margin; the lower end lies below the fastest, at code 0 at ff_hot. The
# datasheet's section 5.2 gives both accesses and the margins. The macro has
# no Liberty view, so its input registers are given zero hold time.

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 3.8 [get_ports {q[*]}]
set_input_delay  {*}$outside -min 0.5 [get_ports {q[*]}]
set_input_delay  {*}$outside      1.0 [get_ports {start rst_n}]

set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
