set ref_period 20.0
set fb_period 8.0
set port_budget 4.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# fb_clk is timed at 125 MHz, above the fastest ring (about 1.9 GHz at ff_cold) over 16
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]

# the gray count and reset_n cross between the clocks: bounded to one fb period, no hold check;
# the count is read through two registers, and its first window is counted 200 cycles after reset
set_max_delay -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk] $fb_period
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk] $fb_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

set_clock_uncertainty 0.1 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [delete_from_list [all_inputs] [get_ports {ref_clk fb_clk}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay -clock ref_clk -max $port_budget $inputs
set_input_delay -clock ref_clk -min 0.0 $inputs
set_output_delay -clock ref_clk -max $port_budget [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]
