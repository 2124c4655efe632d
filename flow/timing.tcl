# Routed timing at one corner

foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_db $::env(TIMING_RESULTS)/6_final.odb

set ::clock_tree_built 1
set ::controller_corner $::env(TIMING_CORNER)
read_sdc $::env(CONTROLLER_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef

# Derate both ways by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 2
check_setup -verbose

# Print the figures in seconds
puts "registers [llength [all_registers]] clocked [llength [all_registers -clock ck_div]]"
puts "setup_slack_s [format %.6e [sta::worst_slack_cmd max]]"
puts "hold_slack_s [format %.6e [sta::worst_slack_cmd min]]"
