read_liberty $::env(STDCELL_LIBERTY)
read_verilog build/rtl/invar_spur_logic_netlist.v
link_design invar_spur_logic

create_clock -name refclk -period 8.0 [get_ports refclk]
create_clock -name clk_div -period 6.5 [get_ports clk_div]
set_clock_groups -asynchronous -group refclk -group clk_div
set_load 0.01 [all_outputs]

report_checks -path_delay max -group_path_count 1 -format end
report_worst_slack -max
