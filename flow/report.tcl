read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)

# rc corner, scaled after extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_SCALE) -cc_factor $::env(RC_SCALE) -gndc_factor $::env(RC_SCALE)
write_spef $::env(SPEF)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

check_setup -verbose -unconstrained_endpoints
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_check_types -violators

# worst slack, and nets with pins but no wire
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"
