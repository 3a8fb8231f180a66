read_db $::env(TIMING_RESULTS)/6_final.odb
check_antennas -report_file $::env(ANTENNA_REPORT)
