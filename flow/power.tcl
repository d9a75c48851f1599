read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set_propagated_clock [all_clocks]

# Activity in transitions a clock period, as in conversion: the trim word, the modes and reset
# are held, the sar comparator decides in 9 periods of 16 and the sub-adc once a conversion, each
# decision changing with a chance of one half. OpenSTA carries it through the cells from there.
set held [get_ports {rst_n trim_mode mode_b delta_trim[*]}]
set_power_activity -input -activity 0
set_power_activity -input_ports $held -activity 0
set_power_activity -input_ports [get_ports cmpo] -activity 0.28
set_power_activity -input_ports [get_ports {cmph cmpl}] -activity 0.03
puts "activity: clock 4 MHz, cmpo 0.28 and cmph, cmpl 0.03 transitions a period, settings held"
puts "cmpo_activity = 0.28"

sta::with_output_to_variable report { report_power }
puts $report
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> internal switching leakage total]} {
    puts "no total in the power report"
    exit 1
}
puts "power_uw = [format %.3f [expr {1e6 * $total}]]"
puts "leakage_uw = [format %.4f [expr {1e6 * $leakage}]]"
