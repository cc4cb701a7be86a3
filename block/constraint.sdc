current_design juxel_block

set clk_period 25.0
set clk_io_pct 0.2

create_clock -name clock -period $clk_period [get_ports clock]

set_input_delay [expr $clk_period * $clk_io_pct] -clock clock [all_inputs -no_clocks]
set_output_delay [expr $clk_period * $clk_io_pct] -clock clock [all_outputs]
