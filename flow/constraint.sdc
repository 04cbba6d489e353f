# ctrl timing constraints (asap7: ps and fF)
source /opt/signoff/sdc.tcl

current_design ctrl

set clk_period   4000
set count_period 2040
set io_share     0.25

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]

# clk_cnt is the divider output at the fastest ring of any corner (7.829 GHz at ff, 0 C) over 16
create_clock -name clk_cnt -period $count_period [get_ports clk_cnt]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2.0 $outputs

# Port budgets
# Inputs arrive and outputs are taken a quarter of the reference period from the mean clock
# arrival at the registers, which leaves half the period to ctrl's own logic on a port path.
set outside  [at_mean_arrival clk]
set io_delay [expr {$clk_period * $io_share}]
set_input_delay  {*}$outside -max $io_delay $inputs
set_input_delay  {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $io_delay $outputs
set_output_delay {*}$outside -min 0 $outputs

# Gray count into clk
# Only the gray code of count_sync crosses from clk_cnt to clk. Bounding each bit to one count
# period keeps at most one bit changing at the first synchroniser flop.
set_max_delay -ignore_clock_latency -from [get_clocks clk_cnt] -to [get_clocks clk] $count_period
set_false_path -hold -from [get_clocks clk_cnt] -to [get_clocks clk]

# Reset into the count domain
# rst_n is released into clk_cnt through its own synchroniser, so only a bound is kept.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks clk_cnt] $count_period
set_false_path -hold -from [get_ports rst_n] -to [get_clocks clk_cnt]

# FTL gains into the candidates
# The FTL holds KI, KP and the set-point in registers that load only outside TRACK and LOCKED, at
# least two cycles before the first step that uses them, so their products get two periods.
set ftl_gains [get_cells {filter.ki_mantissa_held* filter.ki_shift_held* filter.kp_held* filter.setpoint_held*}]
set_multicycle_path -setup 2 -from $ftl_gains
set_multicycle_path -hold 1 -from $ftl_gains
