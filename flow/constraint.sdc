# pll_ctrl timing, in ps and fF
current_design pll_ctrl

set ref_period 4000
set io_delay [expr {$ref_period * 0.2}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# fb_clk at 2 GHz: the ring's fastest code (range 3, band 0) runs 18 GHz at tt, 1.5 GHz after N = 12,
# and we keep a third more for ff, where that code has not been run
create_clock -name fb_clk -period 500 [get_ports fb_clk]

# request and acknowledge cross through two flops each, and the count is read only once acknowledged
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb_clk]

# register port and reset
set_input_delay $io_delay -clock ref_clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock ref_clk [all_outputs]

# sleep and the detector's flags are asynchronous and pass two flops each
set_false_path -from [get_ports {sleep early late}]
