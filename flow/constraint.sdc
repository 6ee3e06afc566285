current_design numtune_trim

# tester's serial clock
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {sdi load rst_n}]
set outputs [all_outputs]

# The tester moves its inputs around the falling edge and wants sdo half a period before the
# next rising edge. The codes go to the analog blocks, which take them as static.
set_input_delay -clock clk -max [expr {0.6 * $period}] $inputs
set_input_delay -clock clk -min [expr {0.4 * $period}] $inputs
set_output_delay -clock clk -max [expr {0.5 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# band is left out of clk timing, because the radio sets it as a mode pin while the bank settles
# over microseconds, and the codes go to analog blocks that take them as static.
set band [get_ports band]
set_false_path -from $band
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $band
