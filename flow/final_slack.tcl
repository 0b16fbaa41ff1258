# worst slack of the routed design at each corner, after extraction
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "setup $corner [format %.4f [worst_slack -corner $corner -max]]"
    puts $report "hold $corner [format %.4f [worst_slack -corner $corner -min]]"
}
close $report
