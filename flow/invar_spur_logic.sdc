# clocks
# clk_div's shortest period is ratio 20 at 3.075 GHz. refclk is drawn at 55 %
# duty, the worst of 45 to 55 %, because lock detection hands the falling-edge
# sample on to a rising-edge flop in the low half.
create_clock -name clk_div -period 6.5 [get_ports clk_div]
create_clock -name refclk -period 8.0 -waveform {0 4.4} [get_ports refclk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set register_outputs [get_ports {reg_rdata[*] lock}]
set analog_outputs [get_ports {supply_en oscillator_en divider_en detector_en band[*] icp[*] fl pre p[*]}]
set_load 0.010 $register_outputs
set_load 0.020 $analog_outputs

# register bus from the system on refclk
# 3 ns covers the launching flop and the bus wire in the system, 0.3 ns is a
# bare clock-to-output at the fast corner.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock refclk -max 3.0 $register_inputs
set_input_delay -clock refclk -min 0.3 $register_inputs
set_output_delay -clock refclk -max 3.0 $register_outputs
set_output_delay -clock refclk -min 0.0 $register_outputs

# reset from the system's refclk synchroniser
# The synchroniser must sit beside the block, because the release reaches the
# falling-edge flop of lock detection in 4.4 ns less the tree.
set_input_delay -clock refclk -max 1.0 [get_ports rst_n]
set_input_delay -clock refclk -min 0.3 [get_ports rst_n]

# analog controls
# Half a period is left for the wire and level shift into the analog blocks,
# so that divider_en's one-cycle low reaches the divider before the next
# reference edge. The analog inputs have no hold.
set control_outputs [get_ports {supply_en oscillator_en divider_en detector_en band[*] icp[*] fl pre}]
set_output_delay -clock refclk -max 4.0 $control_outputs
set_output_delay -clock refclk -min 0.0 $control_outputs

# divider program
# The last divider cell reads p[3] half its input period after its window
# opens. At ratio 20 that is 2.33 ns after clk_div at this port, taking the
# worse corner of each part (1.12 ns to the window at ss_hot and 3.075 GHz,
# then 1.21 ns at 3.3 GHz), and p must settle 0.5 ns before the read. The
# other bits are read later. p may change from clk_div on.
set_output_delay -clock clk_div -max [expr {6.5 - (1.12 + 1.21 - 0.5)}] [get_ports {p[*]}]
set_output_delay -clock clk_div -min 0.0 [get_ports {p[*]}]

# enable, asynchronous into a two-flop synchroniser
set_input_delay -clock refclk 0.0 [get_ports en]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# reset release in the clk_div domain
# The divider is stopped while rst_n rises (the sequencer resets to OFF with
# divider_en low), so the release is bounded, not timed against clk_div.
set clk_div_registers [all_registers -clock clk_div]
set_max_delay 6.5 -ignore_clock_latency -from [get_ports rst_n] -to $clk_div_registers
set_false_path -hold -from [get_ports rst_n] -to $clk_div_registers

# channel shadow and modulator controls, refclk to clk_div
# nint and nfrac are held from the rise of the load request until the
# acknowledge returns, at least two clk_div edges after the request's first
# flop, so one clk_div period bounds them. run and dither_en are levels.
set channel_shadow [get_cells {modulator.channel_nint* modulator.channel_nfrac*}]
set modulator_inputs [get_cells {modulator.inputs.first*}]
set_max_delay 6.5 -ignore_clock_latency -from [get_clocks refclk] -to [concat $channel_shadow $modulator_inputs]
set_false_path -hold -from [get_clocks refclk] -to [concat $channel_shadow $modulator_inputs]

# gray count, clk_div to refclk
# Bounded to one clk_div period, so at most one bit is in flight when refclk
# samples it.
set gray_first [get_cells {divider_edges.crossing.first*}]
set_max_delay 6.5 -ignore_clock_latency -from [get_clocks clk_div] -to $gray_first
set_false_path -hold -from [get_clocks clk_div] -to $gray_first

# load acknowledge and lock toggle, clk_div to refclk
set level_first [get_cells {loader.crossing.first* detector.sampled*}]
set_max_delay 6.5 -ignore_clock_latency -from [get_clocks clk_div] -to $level_first
set_false_path -hold -from [get_clocks clk_div] -to $level_first
