# Routed calibration logic at one corner, with that corner's Liberty alone
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# Unconstrained endpoints would leave paths out of the slack
# check_setup returns 1 when it found nothing to report
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or ambiguous timing at the $corner corner"
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts "electrical_violations_${corner} = $electrical"
puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min]]"
