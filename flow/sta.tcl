# hoopring controller timing at one corner

# Load the routed design
read_liberty $::env(HOOPRING_LIB)
read_db $::env(HOOPRING_ODB)
read_sdc $::env(HOOPRING_SDC)
read_spef $::env(HOOPRING_SPEF)
set_propagated_clock [all_clocks]

# Keep the worst paths in the run folder
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $::env(HOOPRING_PATHS)
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $::env(HOOPRING_PATHS)
report_checks -path_delay max -to [get_ports {sel[*]}] -digits 3 >> $::env(HOOPRING_PATHS)

# Print the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
