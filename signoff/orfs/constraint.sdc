current_design kontakt_ring

set clk_period 5.0
set clk_io_pct 0.2

create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  [expr $clk_period * $clk_io_pct] -clock core_clock [get_ports rst_n]
set_output_delay [expr $clk_period * $clk_io_pct] -clock core_clock [all_outputs]
