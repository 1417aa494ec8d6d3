# Final timing per corner, on the routed database with its extracted parasitics, and the derate in force
set report [file join $::env(REPORTS_DIR) 6_final_sta.rpt]
set out [open $report w]

proc worst_slack_ns {corner min_max} {
  set slacks {}
  foreach path_end [find_timing_paths -path_delay $min_max -corner $corner -group_path_count 1 -sort_by_slack] {
    lappend slacks [$path_end slack]
  }
  if {[llength $slacks] == 0} {
    error "final_sta.tcl: no $min_max path at corner $corner"
  }
  return [expr {[tcl::mathfunc::min {*}$slacks] * 1e9}]
}

# Register to register only, and without the clock's own latency, so that no port or driver delay enters
proc data_delay {corner min_max from to} {
  set path_end [lindex [find_timing_paths -path_delay $min_max -corner $corner \
    -from $from -to $to -group_path_count 1 -sort_by_slack] 0]
  if {$path_end eq ""} {
    error "final_sta.tcl: no $min_max register path at corner $corner"
  }
  return [expr {[$path_end data_arrival_time] - [$path_end source_clk_latency]}]
}

# SLACK
foreach corner $::env(CORNERS) {
  puts $out "corner $corner setup_slack_ns [format %.4f [worst_slack_ns $corner max]]"
  puts $out "corner $corner hold_slack_ns [format %.4f [worst_slack_ns $corner min]]"
}

# DERATE
# The worst setup path at the slow corner and the worst hold path at the fast corner are timed again
# with the derate removed, and the ratio of their data delays is the derate that was in force.
set clock_pins [all_registers -clock_pins]
set data_pins [all_registers -data_pins]
set late_pin [[lindex [find_timing_paths -path_delay max -corner slow -from $clock_pins -to $data_pins \
  -group_path_count 1 -sort_by_slack] 0] pin]
set early_pin [[lindex [find_timing_paths -path_delay min -corner fast -from $clock_pins -to $data_pins \
  -group_path_count 1 -sort_by_slack] 0] pin]
set late_derated [data_delay slow max $clock_pins $late_pin]
set early_derated [data_delay fast min $clock_pins $early_pin]
unset_timing_derate
set late_plain [data_delay slow max $clock_pins $late_pin]
set early_plain [data_delay fast min $clock_pins $early_pin]
puts $out "derate late_pct [format %.3f [expr {($late_derated / $late_plain - 1.0) * 100.0}]] [get_full_name $late_pin]"
puts $out "derate early_pct [format %.3f [expr {(1.0 - $early_derated / $early_plain) * 100.0}]] [get_full_name $early_pin]"
close $out
