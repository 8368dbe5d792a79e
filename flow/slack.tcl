read_liberty $::env(MARCH_LIB)
read_db $::env(MARCH_RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(MARCH_SDC)
read_spef $::env(MARCH_RESULTS)/6_final.spef

# WORST PATHS
set report $::env(MARCH_REPORT)
set format {-format full_clock_expanded -fields {slew cap fanout} -digits 3}
report_checks -path_delay max {*}$format > $report
report_checks -path_delay min {*}$format >> $report

# MACRO INPUTS
set macro_inputs [get_ports {addr[*] we din[*]}]
report_checks -path_delay max -to $macro_inputs {*}$format >> $report
report_checks -path_delay min -to $macro_inputs {*}$format >> $report
check_setup -verbose >> $report

puts "march_slack setup [sta::worst_slack_cmd max]"
puts "march_slack hold [sta::worst_slack_cmd min]"

# READ DATA COMPARE
foreach {check delay} {dout_setup max dout_hold min} {
  set paths [find_timing_paths -from [get_ports {dout[*]}] -path_delay $delay -group_path_count 1]
  if {[llength $paths] == 0} {
    error "no $delay path from dout"
  }
  puts "march_slack $check [[lindex $paths 0] slack]"
}
