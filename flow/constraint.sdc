# ==============================================================================
# constraint.sdc  --  timing constraints of the control logic at REF
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set ref_period 20.0
create_clock -name ref -period $ref_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks ref]
set_clock_uncertainty -hold  0.05 [get_clocks ref]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The TDC word and stale flag are held from FB's edge, about 1 ns after REF's
# rise in lock, to the next FB edge, and the counter word leaves REF-clocked
# flops in the TDC. A fifth of the period each way, from zero, covers them and
# the register port of the tile's bus.
set io_budget [expr {0.2 * $ref_period}]
set inputs [delete_from_list [all_inputs] [get_ports clk]]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -max $io_budget -clock ref $inputs
set_input_delay  -min 0.0        -clock ref $inputs
set_output_delay -max $io_budget -clock ref [all_outputs]
set_output_delay -min 0.0        -clock ref [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
# 5 % on every cell and net, early and late, at both corners
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
