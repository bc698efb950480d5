# worst slack at each corner on its own, because the flow's own figures take the worst of both
set stream [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
puts $stream "time unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $stream [format "%s %s %.2f" $corner $check [sta::worst_slack $min_max -scene $corner]]
  }
}
close $stream

foreach corner $::env(CORNERS) {
  foreach check {max min} {
    report_checks -path_delay $check -scenes $corner -fields {slew cap fanout} -format full_clock_expanded \
      > [file join $::env(REPORTS_DIR) 6_${corner}_${check}.rpt]
  }
}
