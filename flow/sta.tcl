# final timing at one corner: the routed database, its extracted parasitics and the project's constraints
set corner $::env(FWDCLK_CORNER)
set results $::env(FWDCLK_RESULTS)

foreach lib $::env(FWDCLK_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(FWDCLK_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# the path of least slack among the groups that find_timing_paths returns
proc worst_path {check args} {
  set worst {}
  foreach path_end [find_timing_paths -path_delay $check -group_path_count 1 {*}$args] {
    if {$worst eq {} || [get_property $path_end slack] < [get_property $worst slack]} {
      set worst $path_end
    }
  }
  return $worst
}

# delay from the launching clock's source to the endpoint, edge time and input delay aside
proc arrival {path_end} {
  set points [get_property $path_end points]
  return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}

# every register on a clock, or the slack below means nothing
set unclocked 0
foreach pin [get_pins -hierarchical */CLK] {
  if {[llength [get_property $pin clocks]] == 0} { incr unclocked }
}
puts "corner = $corner"
puts "unclocked_registers = $unclocked"
puts "setup_slack_ps = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_ps = [sta::format_time [sta::worst_slack_cmd min] 3]"
if {[info exists ::env(FWDCLK_REPORT)]} {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
  report_checks -path_delay min -group_path_count 3
}

# the derate in force, read back from the timer: the worst register-to-register path with and without it
set registers_from [all_registers -clock_pins]
set registers_to [all_registers -data_pins]
foreach {check kind} {max late min early} {
  set worst [worst_path $check -from $registers_from -to $registers_to]
  set start [get_property $worst startpoint]
  set end [get_property $worst endpoint]
  set derated [arrival $worst]
  set_timing_derate -$kind 1.0
  set plain [arrival [worst_path $check -from $start -to $end]]
  puts "${kind}_arrival_derated_ps = $derated"
  puts "${kind}_arrival_plain_ps = $plain"
}
