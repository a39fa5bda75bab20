# DESIGN
read_liberty $::env(SEQFLOW_LIBERTY)
read_db $::env(SEQFLOW_ODB)
read_sdc $::env(SEQFLOW_SDC)
set_propagated_clock [all_clocks]

# DERATES
# Set again after the SDC, so that the figures carry the 5% derate whatever the SDC says.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PARASITICS
read_spef $::env(SEQFLOW_SPEF)

# A driver without loads, such as the tie cell's unused output, has no wire and no SPEF entry.
# A loaded driver without parasitics fails.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net in {"" NULL}} continue
  set others [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] - 1}]
  if {$others > 0} { incr unannotated }
}
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "partially unannotated drivers after read_spef"
}
if {$unannotated > 0} {
  error "$unannotated loaded drivers have no parasitics"
}

# CONSTRAINTS
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  error "check_setup: $problems"
}

# PATHS
report_checks -path_delay max -group_path_count 10 -format end
report_checks -path_delay min -group_path_count 10 -format end
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

# SLACK
if {abs([sta::unit_scale time] - 1e-9) > 1e-12} {
  error "time unit is not 1 ns"
}
foreach {label side} {setup max hold min} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $label path was timed"
  }
  puts [format "slack %s %.4f" $label $slack]
}
