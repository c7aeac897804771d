# ----------------------------------------------------------------------
# trim_sar.sdc  timing constraints of the trim search
# ----------------------------------------------------------------------
current_design trim_sar

# ---- clock -----------------------------------------------------------
set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- ports -----------------------------------------------------------
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs

set_input_delay  -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay  -min 0.0                    -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk $outputs
set_output_delay -min 0.0                    -clock clk $outputs

# ---- derates ---------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
