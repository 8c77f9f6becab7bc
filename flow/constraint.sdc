current_design tonebiquad_ctrl

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# budget pd and rst_n as if from registers of the MCU on clk
set inputs [get_ports {pd rst_n}]
set outputs [get_ports {bias_en run ready damp}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# level shifter input and its wire
set_load 0.01 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
