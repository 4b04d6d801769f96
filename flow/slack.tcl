# Worst slack at one corner

# Load the routed design with this corner's Liberty alone
read_db $::env(RESULTS)/6_final.odb
foreach liberty $::env(LIBERTY) { read_liberty $liberty }

# Apply the constraints with their derates, and the flow's extracted parasitics
read_sdc $::env(HUACOL_ROOT)/flow/constraint.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report the paths behind the figures
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Print both checks
puts [format "worst_setup_ns = %.4f" [worst_slack -max]]
puts [format "worst_hold_ns = %.4f" [worst_slack -min]]
