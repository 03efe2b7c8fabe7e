current_design ring_counter

# ring domain at its highest frequency, reference clock at 100 MHz
create_clock -name ring_clk -period 4.0 [get_ports ring_clk]
create_clock -name refclk -period 10.0 [get_ports refclk]

# the domains cross only through two-flop synchronisers
set_clock_groups -asynchronous -group ring_clk -group refclk

set_input_delay 2.0 -clock refclk [get_ports {rst_n start periods[*]}]
set_output_delay 2.0 -clock refclk [get_ports {count[*] overflow done}]
set_clock_uncertainty 0.1 [all_clocks]
