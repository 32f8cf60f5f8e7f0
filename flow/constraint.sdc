current_design wake_ctrl

# 20 MHz clock
set period 50.0
create_clock -name clk -period $period [get_ports CLK]

# a fifth of the period is left outside the macro on each side for the
# microcontroller's logic and its wiring
set outside [expr {$period * 0.2}]

# EN is asynchronous and enters through a synchroniser, but it is still timed so
# that the release of the clears and the first stage are checked
set_input_delay -max $outside -clock clk [get_ports EN]
set_input_delay -min 0 -clock clk [get_ports EN]
set_output_delay -max $outside -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK EN}]
set_load 0.02 [all_outputs]
