current_design stave_central
create_clock -name clk -period 1.5000 [get_ports {clk}]
set_input_transition 0.0500 [get_ports {a b c}]
set_input_delay 0.2000 -clock [get_clocks {clk}] -add_delay [get_ports {a}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -add_delay [get_ports {b}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -add_delay [get_ports {c}]
set_output_delay 0.3000 -clock [get_clocks {clk}] -add_delay [get_ports {y}]
set_load 0.0200 [get_ports {y}]
