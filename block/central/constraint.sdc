current_design stave_central

set clk_period 2.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]

# Each data input comes from a kit buffer outside the block, not from an ideal edge
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
