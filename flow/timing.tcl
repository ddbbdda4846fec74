set results $::env(RESULTS_DIR)
set report $::env(REPORTS_DIR)/6_signoff_timing.rpt

# ROUTED DESIGN AT EVERY CORNER
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORST PATHS
file delete $report
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    report_checks -corner $corner -path_delay $check -digits 4 -fields {slew cap} >> $report
  }
}
