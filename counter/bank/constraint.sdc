# Counter bank, every build on its own clock

current_design counter_bank

set clk_period 5.0
set clk_io_pct 0.2

create_clock -name clk_saff -period $clk_period [get_ports clk_saff]
create_clock -name clk_kit -period $clk_period [get_ports clk_kit]
create_clock -name clk_dd -period $clk_period [get_ports clk_dd]
set_clock_groups -asynchronous -group clk_saff -group clk_kit -group clk_dd

set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk_saff [get_ports {clear enable}]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk_kit [get_ports {clear enable}] -add_delay
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk_dd [get_ports {clear enable}] -add_delay
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk_saff [get_ports count_saff*]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk_kit [get_ports count_kit*]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk_dd [get_ports count_dd*]
