# ctrl routed timing

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# Load the routed block with both Liberty corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb

# Read the constraints and the extracted wiring. The platform's extraction
# rules hold one nominal RC corner, so both Liberty corners share this SPEF.
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Log unclocked or unconstrained points and electrical violations
check_setup -verbose > $reports/ctrl_check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/ctrl_electrical.rpt
puts "electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]"

# Report the worst paths of each corner and kind
foreach corner {slow fast} {
  foreach kind {max min} {
    report_checks -path_delay $kind -scenes $corner -format full_clock_expanded \
      -fields {slew capacitance} -digits 3 > $reports/ctrl_${kind}_${corner}.rpt
    puts "slack $kind $corner [sta::worst_slack -$kind -corner $corner]"
  }
}
