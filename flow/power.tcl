read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set_propagated_clock [all_clocks]

# Every data input toggles on a tenth of the clock cycles. The clock pin toggles twice a cycle
# and OpenSTA carries the activity through the cells.
set activity 0.1
set_power_activity -input -activity $activity
puts "input_activity = $activity"

sta::with_output_to_variable report { report_power }
puts $report
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> internal switching leakage total]} {
    puts "no total in the power report"
    exit 1
}
puts "power_uw = [format %.3f [expr {1e6 * $total}]]"
puts "leakage_uw = [format %.4f [expr {1e6 * $leakage}]]"
