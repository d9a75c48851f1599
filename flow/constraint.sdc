current_design ikatrimadc_logic

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set to_analog [get_ports {phi1 phi1e phi2 trk trke subclk sarclk dp dn modeb dac[*]}]
set results [get_ports {dout[*] dvalid test_out}]
set settings [get_ports {trim_mode mode_b delta_trim[*]}]

# comparator decisions within 60 ns of their strobes, sub-adc at a rising edge, sar at a falling one
set_input_delay -clock clk -max 60.0 [get_ports {cmph cmpl}]
set_input_delay -clock clk -min 0.0 [get_ports {cmph cmpl}]
set_input_delay -clock clk -clock_fall -max 60.0 [get_ports cmpo]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmpo]

set_input_delay -clock clk -max [expr 0.2 * $clk_period] $settings
set_input_delay -clock clk -min 0.0 $settings

# RST_N is asynchronous. Every register that it releases holds its reset value for the next
# edges (the frames start two periods later through the synchroniser), so only its spread to
# the registers is bounded and its removal is not timed.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 25.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Every phase, dac bit and D output settles within 25 ns of the edge that launches it, at
# either edge. While RST_N is low, phi1, phi1e and phi2 are the clock gated by registers that
# change on its falling edge, so the clock reaches them as data and meets the same window.
set_output_delay -clock clk -max [expr $clk_period / 2 - 25.0] $to_analog
set_output_delay -clock clk -clock_fall -max [expr $clk_period / 2 - 25.0] -add_delay $to_analog
set_output_delay -clock clk -min 0.0 $to_analog
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $to_analog

set_output_delay -clock clk -max [expr 0.2 * $clk_period] $results
set_output_delay -clock clk -min 0.0 $results

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
