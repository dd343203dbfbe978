# Each corner's worst slack, and every endpoint left untimed, for the flow bench
set report [file join $::env(REPORTS_DIR) 6_hueds.rpt]
set unit [sta::unit_scale_abbrev_suffix time]
set stream [open $report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set slack [sta::worst_slack -$delay -scene $corner]
    puts $stream "worst slack $corner $delay [format %.2f $slack] $unit"
  }
}
puts $stream "== check_setup"
close $stream

check_setup -verbose >> $report

set stream [open $report a]
puts $stream "== end"
close $stream

report_checks -path_delay max -from [get_clocks clk_fb] -to [get_clocks clk_ref] -format full_clock >> $report
report_checks -unconstrained -path_delay min_max -group_path_count 5 >> $report
