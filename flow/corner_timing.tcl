# One corner of the routed design, with its extracted parasitics and a 5% derate.
foreach library $::env(TIMING_LIBS) {
    read_liberty $library
}
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TIMING_SDC)

# A load set by the SDC is timed wrongly until the parasitics are read again.
read_spef $::env(TIMING_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# CHECKS
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# FIGURES
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "timing_done corner $::env(TIMING_CORNER)"
