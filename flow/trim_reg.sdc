current_design trim_reg

# A tester drives the serial port at 10 MHz: a code then loads in 0.6 us,
# well inside the 3 us the column output needs after every load.
set clk_name tester_clock
set clk_port_name clk
set clk_period 100.0
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]

set_input_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
