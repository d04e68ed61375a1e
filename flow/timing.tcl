# ROUTED BLOCK
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# CHECKS
# Every register and output must be timed, or the slacks below would hide a path.
if {![check_setup -verbose]} {
    puts "the SDC leaves paths untimed"
    exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup [format %.3f [worst_slack -max]]"
puts "hold [format %.3f [worst_slack -min]]"
puts "antenna [check_antennas]"
