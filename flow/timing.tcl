# one Liberty corner on the routed register, 5% derate on cells and nets
read_liberty $::env(TWILL_LIBERTY)
read_db $::env(TWILL_ODB)

set ::clock_tree_built 1
source $::env(TWILL_SDC)
read_spef $::env(TWILL_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# The figures are read from the lines below, so a check_setup finding stops the run first.
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4

puts "corner $::env(TWILL_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
