# CORNER
read_liberty $::env(TIMING_LIB)
read_db $::env(ROUTED_ODB)
read_spef $::env(ROUTED_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
# A port load set after the parasitics is timed wrongly until they are read again.
read_spef $::env(ROUTED_SPEF)

# CHECKS
if {![check_setup -verbose]} { error "check_setup found unconstrained or unclocked timing" }
# Only the tree builder's dummy loads, which drive no net, may lack parasitics.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
foreach line [lrange [split $annotation "\n"] 1 end] {
  if {[regexp {^\s+(\S+)$} $line -> name] && [[get_pins $name] net] ne "NULL"} {
    error "no parasitics on the net of $name"
  }
}

# Slack is only as good as the slews it was read from.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
if {$electrical} { error "$electrical slew, capacitance or fanout violations" }

# SLACK
set side $::env(TIMING_SIDE)
report_checks -path_delay $side -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
set slack [sta::worst_slack_cmd $side]
# OpenSTA gives 1e30 s where nothing is constrained.
if {abs($slack) > 1e-6} { error "no constrained path" }
puts "worst_slack_ns [format %.3f [sta::time_sta_ui $slack]]"
