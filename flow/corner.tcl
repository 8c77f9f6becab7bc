# one corner loaded at a time, so its Liberty and RC alone set the figures
set corner $::env(TIMING_CORNER)
set name [string toupper $corner]
set report $::env(TIMING_REPORT)

foreach library $::env(${name}_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_cmd_units -time ns

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(${name}_RC_RULES)

sta::redirect_file_begin $report
sta::report_line "corner $corner"
sta::report_line "section constraints"
check_setup -verbose
sta::report_line "section setup"
report_checks -path_delay max -group_path_count 1 -digits 4
sta::report_line "section hold"
report_checks -path_delay min -group_path_count 1 -digits 4
sta::report_line "section power"
report_power -digits 6
sta::report_line "section end"
sta::redirect_file_end

