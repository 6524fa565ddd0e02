# worst path of every group, setup at the slow corner and hold at the fast one, derates applied
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3 \
  > [file join $::env(REPORTS_DIR) 6_setup_slow.rpt]
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3 \
  > [file join $::env(REPORTS_DIR) 6_hold_fast.rpt]
