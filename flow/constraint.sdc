current_design lfc_counter

# CLOCKS
# pulse first: the flow's ABC takes its period from the first -period in this file.
create_clock -name pulse -period 20.0 [get_ports pulse]
create_clock -name clk -period 100.0 [get_ports clk]

# The Gray count crosses from pulse to clk through two-flop synchronizers, one bit changing per
# pulse, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group [get_clocks pulse] -group [get_clocks clk]

# 5% derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# rst_n is asynchronous: its release reaches the clk side through a two-flop synchronizer, and the
# pulse side's release needs no timing (rtl/lfc_counter.sv, PULSE DOMAIN).
set_false_path -from [get_ports rst_n]
set_input_delay 20.0 -clock clk [get_ports {win_sel[*]}]
set_output_delay 20.0 -clock clk [get_ports {count[*] valid overflow}]
