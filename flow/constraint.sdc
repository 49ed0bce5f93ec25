current_design sibstream_ctrl

set clk_period 41.667
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# bs comes from the comparator latch, valid 3 ns after the rising edge
set_input_delay -clock clk -max 4.0 [get_ports bs]
set_input_delay -clock clk -min 0.3 [get_ports bs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports bs]
set_input_transition 0.2 [get_ports {clk rst_n}]

# rst_n is asynchronous to clk; it reaches only reset pins, and every register
# holds its reset value until the synchronised release, so neither recovery
# nor removal against clk matters
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# int_rst drives the reset buffer of the analog core, ovl a register of the chip
set_output_delay -clock clk -max 8.0 [get_ports {int_rst ovl}]
set_output_delay -clock clk -min 0.0 [get_ports {int_rst ovl}]
set_load 0.02 [get_ports {int_rst ovl}]
