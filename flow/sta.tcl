set results $::env(RESULTS_DIR)
set report $::env(STA_REPORT)

read_db $results/6_final.odb

# Only one corner's Liberty is loaded, so no clock latency of the other corner mixes in.
foreach lib $::env(STA_LIB_FILES) {
  read_liberty $lib
}
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

# REPORTS
report_worst_slack -max -digits 3 > $report
report_worst_slack -min -digits 3 >> $report
check_setup -verbose >> $report
report_checks -path_delay max -digits 3 >> $report
report_checks -path_delay min -digits 3 >> $report
