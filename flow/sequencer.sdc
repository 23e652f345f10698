current_design sequencer

# 41.6 MHz
create_clock -name clk -period 24.04 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay 4.8 -clock clk [get_ports {rst_n fire}]
set_output_delay 4.8 -clock clk [get_ports {tx_high tx_low rx rx_reset}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk rst_n fire}]
set_load 0.02 [all_outputs]
