# worst path of every group, max and min paths at both corners, derates applied
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded -digits 3 \
      > [file join $::env(REPORTS_DIR) 6_${check}_${corner}.rpt]
  }
}
