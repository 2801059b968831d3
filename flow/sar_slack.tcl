read_liberty $::env(SAR_LIB)
read_db $::env(SAR_ODB)

set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the same derates. They are repeated so that the figures keep
# them whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# OpenSTA times the SDC's loads right only once the parasitics are read after them.
read_spef $::env(SAR_SPEF)

report_parasitic_annotation -report_unannotated

# WORST SLACK
foreach {side path_delay} {setup max hold min} {
  report_checks -path_delay $path_delay -format full_clock_expanded -digits 4
  set slack [sta::worst_slack_cmd $path_delay]
  if {$slack > 1e20 || $slack < -1e20} {
    error "no constrained $side path at $::env(SAR_CORNER)"
  }
  puts [format "slack_%s_%s_ns = %.4f" $::env(SAR_CORNER) $side [sta::time_sta_ui $slack]]
}
