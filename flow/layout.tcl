read_db $::env(RESULTS_DIR)/6_final.odb
drt::check_drc -output_file $::env(LAYOUT_DRC)
check_antennas -report_file $::env(LAYOUT_ANTENNAS)
