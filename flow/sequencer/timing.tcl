# ----------------------------------------------------------------------------
# timing.tcl                 Routed sequencer timed at one corner
# ----------------------------------------------------------------------------

set corner  $::env(TIMING_CORNER)
set liberty $::env(TIMING_LIBERTY)
set results $::env(TIMING_RESULTS)

# design
read_db      $results/6_final.odb
read_liberty $liberty
read_sdc     $::env(TIMING_SDC)
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# reports
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner $corner setup_slack_ns [format %.4f [worst_slack -max]]"
puts "corner $corner hold_slack_ns [format %.4f [worst_slack -min]]"
