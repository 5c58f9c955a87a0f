# One Liberty corner a session, so that no clock latency mixes two corners.
foreach library $::env(SAR_LIBS) {
    read_liberty $library
}
read_db $::env(SAR_ODB)
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC_FILE)
read_spef $::env(SAR_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose

puts "corner $::env(SAR_CORNER) setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "corner $::env(SAR_CORNER) hold_slack_ns [format %.4f [sta::worst_slack -min]]"
