# Design rules of the final routed design, fill cells included
read_db $::env(FLOW_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(FLOW_DRC)

set violations 0
set report [open $::env(FLOW_DRC)]
while {[gets $report line] >= 0} {
  if {[string match "violation type*" $line]} {
    incr violations
  }
}
close $report
puts "final_violations = $violations"
