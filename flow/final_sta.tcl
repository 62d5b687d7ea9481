# ----------------------------------------------------------------------------
# final_sta.tcl    Timing of the routed counter at one corner
# ----------------------------------------------------------------------------

foreach library $::env(CORNER_LIB_FILES) {
    read_liberty $library
}
read_db $::env(FINAL_ODB)

# Load before the parasitics, which a later set_load would not see
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_cell_usage
