# Worst slack at one corner

# Load the routed design with this corner's Liberty alone
read_db $::env(RESULTS)/6_final.odb
foreach liberty $::env(LIBERTY) { read_liberty $liberty }

# Apply the constraints with their derates, and the flow's extracted parasitics
read_sdc $::env(HUACOL_ROOT)/flow/constraint.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Stop unless every port of the constraints exists and times a path
# OpenSTA only warns about a port that the SDC misnames, and that port's paths then go untimed.
foreach port {clk rst_n start dout search done} {
    if {[llength [get_ports -quiet $port]] != 1} {
        puts "slack: error, no port $port"
        exit 1
    }
}
if {[llength [get_ports -quiet {trim[*]}]] != 6} {
    puts "slack: error, TRIM is not six ports"
    exit 1
}
foreach {direction ports} {-from {rst_n start dout} -to {search done trim[*]}} {
    foreach port [get_ports $ports] {
        if {[llength [find_timing_paths $direction $port -path_delay min_max]] == 0} {
            puts "slack: error, no constrained path [string range $direction 1 end] [get_full_name $port]"
            exit 1
        }
    }
}

# Report the paths behind the figures
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Print both checks
puts [format "worst_setup_ns = %.4f" [worst_slack -max]]
puts [format "worst_hold_ns = %.4f" [worst_slack -min]]
