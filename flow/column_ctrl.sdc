# ------------------------------------------------------------
# column_ctrl.sdc   Timing constraints of the trim logic
# ------------------------------------------------------------
source /opt/signoff/sdc.tcl

set clk_period    125.0
set output_settle 10.0

# ------------------------------------------------------------
# Clock
# ------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------
# kit buf_2 at the inputs, a line driver and its wire at each output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# port delays count from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# ------------------------------------------------------------
# Comparator bit
# ------------------------------------------------------------
# comp_bit follows the strobe launched on the same rising edge and is
# sampled one clock later. Half a clock is left to the strobe line, the
# comparator and the bit line, and it never moves before the strobe.
set_input_delay {*}$outside -max [expr {$clk_period / 2}] [get_ports comp_bit]
set_input_delay {*}$outside -min 0.5                      [get_ports comp_bit]

# ------------------------------------------------------------
# Reset
# ------------------------------------------------------------
set_input_delay {*}$outside 0.0 [get_ports rst_n]

# rst_n reaches only the two synchroniser stages, whose release is
# retimed, so its path keeps a bound and loses the removal check.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10.0
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------
# Phase lines and outputs
# ------------------------------------------------------------
# Outputs are checked against both clock edges, so every line settles
# within output_settle of the edge that launched it. Neighbouring
# phases are half a clock apart at the analog switches.
set output_max [expr {$clk_period / 2 - $output_settle}]

set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min 0.0         [all_outputs]
set_output_delay {*}$outside -max $output_max -clock_fall -add_delay [all_outputs]
set_output_delay {*}$outside -min 0.0         -clock_fall -add_delay [all_outputs]
